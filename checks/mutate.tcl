# Damaged copies that must be caught (issue 6). Each damage is made in a copy
# under build/mutate/<damage>/ (never in the sources), the checks that should
# catch it run on the copy, and each (damage, check) prints
#   PASS guard_<damage>_<check>   the check caught it
#   FAIL guard_<damage>_<check>   the damaged copy passed the check
# "Caught" means the check's tool ran to the end and reported the damage: a
# tool that crashed or found no input is not a catch (FAIL).
# The table with times goes to OUT (default build/guards/guards.md; `make
# guards` writes docs/guards.md).   tclsh checks/mutate.tcl ?OUT?
set out_md [expr {[llength $argv] ? [lindex $argv 0] : "build/guards/guards.md"}]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2; set ::env(OMP_NUM_THREADS) 1
set M "magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build.tcl"
set PY /opt/eda/bin/python
set KDRC $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
set rows {}
set DRC_MP [expr {[info exists ::env(DRC_MP)] ? $::env(DRC_MP) : 1}]

proc sh {cmd} { catch {exec sh -c $cmd 2>@1} out; return $out }

# Build cell CMD in DIR with Tcl MUTATION applied before saving.
proc magic_copy {dir cmd name mutation} {
    global M
    file delete -force $dir; file mkdir $dir/gds
    set ::env(HATSEL_BUILD) $dir
    set ::env(HATSEL_RUN) "$cmd; $mutation; save_cell $name; write_gds $name; netlist $name"
    set out [sh "$M"]
    unset ::env(HATSEL_BUILD) ::env(HATSEL_RUN)
    if {![file exists $dir/gds/$name.gds]} { error "mutate: building $name in $dir failed: $out" }
    # the damaged copy's own extraction: without it the benches would read nothing
    if {![file exists $dir/ext/$name.spice]} { error "mutate: no extraction $dir/ext/$name.spice of the damaged $name: $out" }
    file copy -force build/gds/hs33_tap.gds $dir/gds/hs33_tap.gds
}
# Kit LVS of the copy (between taps, against the true CDL): caught only if
# run_lvs.py ran to the end and reported a mismatch ("netlists differ"); an
# ERROR (crash, no layout) is not a catch.
proc lvs_catches {dir name} {
    file delete -force $dir/signoff
    file mkdir $dir/signoff/lvs
    set every [lindex [sh "tclsh checks/tap_policy.tcl"] 1]
    sh "klayout -zz -r checks/mkarray.py -rd gds_dir=$dir/gds -rd out=$dir/signoff -rd cells=$name -rd tap=hs33_tap -rd tap_every=$every -rd kinds=lvs"
    sh "sh checks/lvs_cell.sh $name $dir/signoff"
    set l [lindex [split [string trim [sh "tail -n 1 $dir/signoff/lvs/$name.log"]] \n] end]
    return [list [string match "*: netlists differ*" $l] $l]
}
# Truth table after extraction of the copy: caught only by a state that was
# simulated and came out wrong ("... -> Y=3.300 V (want 0)"); a missing
# netlist or an ngspice that gave no results is not a catch.
proc function_catches {dir name {script tests/test_function.tcl}} {
    set out [sh "tclsh $script $dir/ext $name"]
    set real [regexp -all -line {^FAIL function_\S+: .* -> \w+=[-+0-9.eE]+ V \(want [01]\)} $out]
    set np [regexp -all -line {^PASS} $out]
    set err [regexp -all -line {^FAIL function_\S+: (no extracted netlist|\d+ of \d+ results)} $out]
    set why "$np corners pass, $real fail in a simulated state"
    if {$err || $real + $np == 0} { append why ", NOT RUN: [string range [string trim $out] 0 100]" }
    return [list [expr {$real > 0 && !$err}] $why]
}
proc record {damage cell check t res} {
    lassign $res caught why
    set dt [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]]
    lappend ::rows [list $damage $cell $check [expr {$caught ? "caught" : "SURVIVED"}] $dt $why]
    puts "[expr {$caught ? "PASS" : "FAIL"}] guard_${damage}_$check ($cell: $why, ${dt} s)"
}

# 1. a spacing cut 5 nm below its rule: the generator run with M1.b - 5 nm
set t [clock milliseconds]
set d build/mutate/spacing
magic_copy $d "set hatsel::rules::table \[dict replace \$hatsel::rules::table m1_s \[list \[expr {\[hatsel::rules::get m1_s\] - 0.005}\] M1.b damaged\]\]; cell inv -drive 2" hs33_inv_2 {}
set stamp [file join [file dirname $d] spacing.start]; close [open $stamp w]
set st [expr {[catch {exec $PY $KDRC --path=$d/gds/hs33_inv_2.gds --topcell=hs33_inv_2 --run_dir=$d/drc --no_density --mp=$DRC_MP >& $d/drc.log} e opts] ? [lindex [dict get $opts -errorcode] end] : 0}]
set rep [sh "python3 checks/drc_report.py --since $stamp --status $st $d/drc"]
set m1b [lindex [regexp -inline -line {^DRC M1.b .*$} $rep] 0]
record spacing_m1b hs33_inv_2 drc $t [list [expr {$m1b ne ""}] [expr {$m1b ne "" ? [string range [regsub -all {\s+} $m1b " "] 0 60] : "no M1.b marker"}]]

# 2. the only contact of a node removed: the buffer's first-stage nMOS drain
set mut {
    set xc [hatsel::draw::cx 0]; set h [expr {[hatsel::rules::get cnt_w] / 2.0}]
    foreach y [hatsel::tpl::contacts n drn] {
        hatsel::draw::erase_rect hvndc [expr {$xc - $h}] [lindex $y 0] [expr {$xc + $h}] [lindex $y 1]
        hatsel::draw::rect hvndiff [expr {$xc - $h}] [lindex $y 0] [expr {$xc + $h}] [lindex $y 1]
        hatsel::draw::rect metal1 [expr {$xc - $h}] [lindex $y 0] [expr {$xc + $h}] [lindex $y 1]
    }
}
set d build/mutate/contact
set t [clock milliseconds]; magic_copy $d "cell buf -drive 1" hs33_buf_1 $mut
record contact_removed hs33_buf_1 lvs $t [lvs_catches $d hs33_buf_1]
set t [clock milliseconds]; record contact_removed hs33_buf_1 function $t [function_catches $d hs33_buf_1]

# 3. two inputs of an asymmetric cell swapped: mux2 A0 <-> S labels
set mut {
    foreach {x y new} [list [hatsel::draw::gx 2] [hatsel::tpl::val y_in] S [hatsel::draw::gx 0] [hatsel::tpl::val y_in_hi] A0] {
        set dx [hatsel::tpl::val pad_w]; set dy [hatsel::tpl::val pad_h]
        box values [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x + $dx}]um [expr {$y + $dy}]um
        select area label
        setlabel text $new
        select clear
    }
}
set d build/mutate/swap
set t [clock milliseconds]; magic_copy $d "cell mux2" hs33_mux2_1 $mut
record inputs_swapped hs33_mux2_1 lvs $t [lvs_catches $d hs33_mux2_1]
set t [clock milliseconds]; record inputs_swapped hs33_mux2_1 function $t [function_catches $d hs33_mux2_1]

# 4. an inner node cut: the buffer's middle net, where it crosses the first gate
set mut {
    set x [hatsel::draw::gx 0]; set y [hatsel::tpl::val y_in_hi]; set w [hatsel::rules::get m1_s]
    hatsel::draw::erase_rect metal1 [expr {$x - $w / 2.0}] [expr {$y - $w}] [expr {$x + $w / 2.0}] [expr {$y + $w}]
}
set d build/mutate/cut
set t [clock milliseconds]; magic_copy $d "cell buf -drive 2" hs33_buf_2 $mut
record inner_node_cut hs33_buf_2 lvs $t [lvs_catches $d hs33_buf_2]
set t [clock milliseconds]; record inner_node_cut hs33_buf_2 function $t [function_catches $d hs33_buf_2]

# 5. a LEF pin moved off its shape: hs33_inv_1 pin A shifted 1 um right
set d build/mutate/lefpin; file delete -force $d; file mkdir $d
set fh [open lef/hs33.lef]; set lef [read $fh]; close $fh
set i [string first "MACRO hs33_inv_1\n" $lef]
set j [string first "PIN A\n" $lef $i]
if {[regexp -start $j -indices {RECT ([-0-9.]+) [-0-9.]+ ([-0-9.]+)} $lef all a b]} {
    set x0 [string range $lef {*}$a]; set x1 [string range $lef {*}$b]
    set lef [string replace $lef [lindex $b 0] [lindex $b 1] [format %.3f [expr {$x1 + 1.0}]]]
    set lef [string replace $lef [lindex $a 0] [lindex $a 1] [format %.3f [expr {$x0 + 1.0}]]]
}
set fh [open $d/hs33.lef w]; puts -nonewline $fh $lef; close $fh
set t [clock milliseconds]
set out [sh "klayout -zz -r checks/lef_vs_gds.py -rd lef=$d/hs33.lef -rd gds_dir=build/gds"]
record lef_pin_moved hs33_inv_1 lef_vs_gds $t [list [regexp -line {^FAIL lefgds_hs33_inv_1} $out] [string trim [lindex [regexp -inline -line {^FAIL lefgds_hs33_inv_1.*$} $out] 0]]]

# Extra damages that other parts of the library add (flops, Liberty) join here
foreach f [lsort [glob -nocomplain checks/mutate_*.tcl]] { source $f }

# the report
file mkdir [file dirname $out_md]
set commit [string trim [sh "git rev-parse --short HEAD"]]
set fh [open $out_md.tmp w]
puts $fh "# Damaged copies and broken pipelines (written by `make guards`, checks/mutate.tcl, at commit $commit)\n"
puts $fh "Each damage is made in a copy under build/mutate/, never in the sources;"
puts $fh "the check must catch it. \"Caught\" means the check's tool ran to the end"
puts $fh "and reported the damage. The pipeline guards (checks/mutate_pipeline.tcl)"
puts $fh "break a check's own pipeline (no report folder, a crashing tool, a stale"
puts $fh "log or report, a missing extraction) and require that the check FAILs"
puts $fh "instead of passing. Times are wall-clock on the machine that ran it.\n"
puts $fh "| damage | cell | check | result | time (s) | what the check said |"
puts $fh "|---|---|---|---|---|---|"
foreach r $rows { puts $fh "| [join [lmap x $r {string map {| /} $x}] { | }] |" }
# guards that live inside the test scripts (each prints its own PASS/FAIL
# line in `make test`); listed here so the whole set is in one place
puts $fh "\n## Guards inside the test scripts (run by make test)\n"
puts $fh "| guard | file | what is broken on purpose | what the check must see |"
puts $fh "|---|---|---|---|"
foreach {g f what sees} {
    guard_lvs_crash_is_error tests/test_lvs.sh "CDL naming no such cell (run_lvs.py crashes); no lvs.gds over a stale \"match\" log" "LVS state ERROR, never \"differ\" or \"match\""
    lvs_damaged_cdl_caught tests/test_lvs.sh "tiehi CDL with its pMOS gate on Y" "run_lvs.py ran to the end: netlists differ"
    lvs_props_*_caught tests/test_lvs.sh "one device's W (nand2_1) or L (nor2_1) 1 nm longer in the CDL" "run_lvs.py: netlists differ (the KLayout deck compares W and L exactly)"
    netgen_props_* tests/test_netgen.sh "one device of a21oi_1's CDL with W or L x(1 +/- 1.25 tol), and x(1 -/+ 0.5 tol), tol from the kit's netgen setup (1 %)" "past: FAIL (property errors); inside: PASS"
    guard_lefgds_no_topcell tests/test_views.sh "one cell's GDS without its top cell" "that macro FAILs, every other macro still checked, non-zero exit"
    guard_xor_fake_* tests/test_xor.sh "kit cells renamed, mirrored and shifted, kept under their kit name, instanced, and with one rectangle added, removed or shifted" "a FAIL line for each fake (XOR under 20 % of the cell's area, or a kit cell name)"
    rules_manual_guard tests/test_rules.tcl "each manual rule offered the next rule's value" "refused (only the rule's own value, or a value its text states as its condition)"
    seq_*_damaged tests/test_seq.tcl "CLK->Q cell_rise and setup rise_constraint tables halved" "the re-simulation flags both"
    limit_verilog_value_* checks/mutate_vtiming.tcl "one model's path delay (nand2_1, nor2_1) or check limit (tgff24 hold, dlhq_1 setup) one unit of the stated verilog_value limit up or down; and2_1 and dff17 moved by the largest 5-decimal offset below it (0)" "past: that paths/checks line FAILs naming that item only, the values the offset apart; inside: PASS; every other line of the run PASS"
    limit_verilog_icarus_* tests/test_vtiming.tcl "every check of every sequential model: events the model's limit - min(2 ps, limit/2) and + that apart, in Icarus with and without -gspecify" "past: one report naming the check, output x; inside: no report, output known"
    limit_block_slack_* flow/slack_guard.tcl "the routed block at ss: the clock period (setup) or the hold uncertainty moved so the worst slack is the stated block_slack limit -/+ 2 ps" "flow/sta.tcl FAILs past, PASSes inside, with the slack it prints within 1.5 ps of the aim and the other slack unmoved (make block)"
    limit_*_x1.11_fails/x0.89_fails/x1.09_passes/x0.91_passes tests/test_char.tcl "(tests/char_limits.tcl) one Liberty value of hs33_a21oi_1 at the first corner - a multi-state arc's cell_rise and rise_transition at the table's corner point (past the states' highest / lowest), B1 rise_capacitance, its highest-leakage state, cell_leakage_power - and the chain's y-rise delay tables, set 1.1 x the stated limit (docs/char.md) past the simulated value on each side, and 0.9 x inside" "past: the test's own line FAILs for that value alone; inside: PASS; every other line of the cell (chain: the y-fall edge) PASS"
    limit_delay_floor_*/limit_leakage_floor_* tests/test_char.tcl "the run's delay nearest 0 (10 % of it under the 2 ps floor) and the tie cell's leakage (under 1e-7 nW) set 1.1 and 0.9 floors off" "1.1 floors: FAIL; 0.9 floors: PASS"
    limit_energy_*,limit_capacitance_clk_*,limit_capacitance_range_* tests/test_power.tcl "at ss: hs33_nand2_1 A->Y rise_power (table corner), hs33_dff17 CLK rise_power (2.5 ns), rise_capacitance, fall_capacitance_range's upper end set to the simulated value x(1 +/- 1.1 limit) and x(1 +/- 0.9 limit), limit from docs/char.md" "past: that comparison alone FAILs; inside: PASS; the cell's other lines PASS"
    limit_pulse_width_*,limit_recovery_removal_*,limit_pulse_pass_* tests/test_power.tcl "at ss: hs33_dff17 CLK min_pulse_width_high and hs33_dfrbp_1 recovery (slow point) placed so that the test's trial lands just past / just inside the boundary the guard bisects with the stated push-out" "past: FAIL; inside: PASS; pw::passes fails the last failing trial and passes the first passing one"
    limit_{delay,slew,capacitance,leakage}*_flop_* tests/test_seq.tcl "hs33_dff17 at ss: one CLK->Q cell_rise / fall_transition entry, D rise_capacitance, a CLK rise_capacitance_range end, one state's leakage or the mean at x(1 +- 1.1 limit) and x(1 +- 0.9 limit) of the simulated value, limit from docs/char.md" "past: that line FAILs, the cell's other lines PASS; inside: PASS"
    limit_latchlib_delay_*,limit_resetlib_delay_* "tests/test_latchlib.tcl, test_resetlib.tcl" "hs33_dlhq_1 D->Q cell_rise / hs33_dfrbp_1 RESET_B->Q cell_fall table scaled so the value read at the bench's slew lands 1.1 x the stated delay limit past the bench's delay, and 0.9 x inside (resim::scale_guards)" "past: the test's own verdict fails; inside: passes"
    limit_cleanq_delay_* tests/test_cleanq.tcl "hs33_dff17 CLK->Q cell_rise scaled so OpenSTA's CLK->Q lands 1.1 x the stated delay limit past the simulated one, and 0.9 x inside" "past: the Q rise comparison fails; inside: passes; OpenSTA's value where aimed"
    limit_setup_hold_* tests/test_seq.tcl "hs33_dff17 setup rise at ss: the value set so that the test's plus trial sits at 1.1 / 0.9 x the stated capture_pushout, or its minus trial at 0.9 / 1.1 x the stated miss_pushout (found by a search of its own)" "the test's deck and judge: FAIL / PASS as stated, the other setup rise lines PASS"
} { puts $fh "| $g | $f | $what | $sees |" }
close $fh
file rename -force $out_md.tmp $out_md
puts "mutate: wrote $out_md"
