# Flip-flop Liberty checks: tclsh tests/test_seq.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# For lib/hs33_<corner>.lib ($CORNERS, default "tt_3p30V_25C ss_3p00V_125C"; HATSEL_LIB_DIR
# overrides the folder) and every registered flip-flop (a `seq` entry):
#   - OpenSTA reads the library with no warning;
#   - the cell has its ff group, clock pin, rising_edge CLK->Q tables
#     (>= 5 x 5), setup_rising/hold_rising tables (>= 3 x 3);
#   - clock-to-Q (rise and fall) and setup (D rise and D fall), re-simulated
#     half-way between table indices, lie within 10 % of the value OpenSTA
#     interpolates from the tables (report_dcalc);
#   - the same comparison run on a damaged copy of the library (CLK->Q
#     cell_rise and the setup rise_constraint tables halved) must fail.
# Netlists for the re-simulation follow HATSEL_CHAR_NETLIST as the library
# build does (default: build/ext, CDL fallback outside CI).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
source tcl/char.tcl

set libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C ss_3p00V_125C"}]
set work [file join [hatsel::builddir] test_seq]
file mkdir $work
set ::nfail 0
set tol 0.10
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

proc sta_run {name script} {
    set f [file join $::work $name.tcl]
    spit $f "$script\nexit\n"
    set rc [catch {exec sta -no_init -no_splash -exit $f 2>@1} out]
    return [list $rc $out]
}

# flip-flops of the registry
set flops {}
foreach c [hatsel::all_cells] {
    if {[dict get [hatsel::char::cell_info $c] kind] eq "seq"} { lappend flops $c }
}
if {![llength $flops]} { fail seq_cells "no flip-flop in the registry" }

# the test points: half-way between table indices 3 and 4 (CLK slew, load)
# for clock-to-Q, between indices 1 and 2 (D slew, CLK slew) for setup
set sl $hatsel::char::slews
set ld $hatsel::char::loads
set cs $hatsel::char::seq_cslews
set cq_slew [expr {([lindex $sl 3] + [lindex $sl 4]) / 2.0}]
set cq_load [expr {([lindex $ld 3] + [lindex $ld 4]) / 2.0}]
set su_dslew [expr {([lindex $cs 1] + [lindex $cs 2]) / 2.0}]
set su_cslew $su_dslew

# OpenSTA values for CELL from LIB: dict cq_rise cq_fall setup_rise setup_fall
proc sta_values {lib cell tag ds} {
    global work cq_slew cq_load su_dslew su_cslew
    set vf [file join $work one_$cell.v]
    spit $vf "module one (d, clk, q);\n  input d; input clk; output q;\n  $cell u1 (.D(d), .CLK(clk), .Q(q));\nendmodule\n"
    set cmds [list "read_liberty $lib" "read_verilog $vf" "link_design one" \
        "set_input_transition $cq_slew \[get_ports clk\]" \
        "set_load [expr {$cq_load * $ds}] \[get_ports q\]" \
        "report_dcalc -from u1/CLK -to u1/Q -digits 6" \
        "set_input_transition $su_cslew \[get_ports clk\]" \
        "set_input_transition $su_dslew \[get_ports d\]" \
        "report_dcalc -from u1/CLK -to u1/D -digits 6"]
    lassign [sta_run sta_${cell}_$tag [join $cmds \n]] rc out
    if {$rc} { error "OpenSTA: $out" }
    set v [dict create]
    foreach sec [lrange [split [string map {"Arc type: " "\x01"} $out] \x01] 1 end] {
        set type [lindex [split $sec \n] 0]
        foreach blk [lrange [split [string map {"\nCLK ^ -> " "\x01"} $sec] \x01] 1 end] {
            if {![regexp {^(\w+) (\^|v)} $blk -> pin e]} { continue }
            set e [expr {$e eq "^" ? "rise" : "fall"}]
            if {[string match "Reg Clk to Q*" $type] && $pin eq "Q" && [regexp {Delay = (-?[0-9.]+)} $blk -> x]} {
                dict set v cq_$e $x
            }
            if {$type eq "setup" && $pin eq "D" && [regexp {Check = (-?[0-9.]+)} $blk -> x]} {
                dict set v setup_$e $x
            }
        }
    }
    foreach k {cq_rise cq_fall setup_rise setup_fall} {
        if {![dict exists $v $k]} { error "OpenSTA gave no $k: [string range $out 0 600]" }
    }
    return $v
}

# compare simulation SIM (dict as sta_values) with OpenSTA values STA:
# list of {key sim lib relerr bad}
proc compare {sim sta} {
    set out {}
    foreach k {cq_rise cq_fall setup_rise setup_fall} {
        set s [dict get $sim $k]
        set l [dict get $sta $k]
        set err [expr {abs($l - $s) / max(abs($s), 1e-6)}]
        lappend out [list $k $s $l $err [expr {$err > $::tol}]]
    }
    return $out
}
proc fmtcmp {c} {
    join [lmap x $c {lassign $x k s l e; format "%s sim %.5f lib %.5f (%.1f %%)" $k $s $l [expr {$e * 100}]}] "; "
}

foreach corner $corners {
    set lib [file normalize [file join $libdir hs33_$corner.lib]]
    if {![file readable $lib]} { fail seq_lib_$corner "no $lib (make lib)"; continue }
    set text [slurp $lib]
    lassign [sta_run read_$corner "read_liberty $lib"] rc out
    if {$rc || [regexp -nocase {warning|error} $out]} { fail seq_sta_read_$corner [string trim $out] } else { pass seq_sta_read_$corner }

    # damaged copy: clock-to-Q cell_rise and setup rise_constraint halved
    set dlib [file join $work damaged_$corner.lib]
    set dtext ""
    set state ""
    foreach line [split $text \n] {
        if {[regexp {^\s+timing_type : (\w+);} $line -> ty]} { set state $ty }
        if {[regexp {^\s+(cell_rise|rise_constraint) \(} $line -> grp]} {
            set half [expr {($grp eq "cell_rise" && $state eq "rising_edge") || ($grp eq "rise_constraint" && $state eq "setup_rising")}]
        }
        if {[info exists half] && $half && [regexp {^\s+"[-0-9., ]+"} $line] && ![regexp {index_} $line]} {
            regsub -all {\-?[0-9]+\.[0-9]+} $line {[format %.5f [expr {\0 / 2.0}]]} line
            set line [subst -novariables -nobackslashes $line]
        }
        if {[regexp {^\s+\}$} $line]} { set half 0 }
        append dtext $line \n
    }
    spit $dlib [string range $dtext 0 end-1]

    foreach cell $flops {
        set name seq_${cell}_$corner
        if {[string first "\n  cell ($cell) \{" $text] < 0} { fail $name "$cell is not in $lib (make lib)"; continue }
        set info [hatsel::char::cell_info $cell]
        set ds [dict get $info dscale]
        # structure
        set body [lindex [regexp -inline "\n  cell \\($cell\\) \\{.*?\n  \\}\n" $text] 0]
        set miss {}
        foreach re [list {ff \(IQ, IQN\) \{\s+next_state : "D";\s+clocked_on : "CLK";} {clock : true;} \
                {function : "IQ";} {timing_type : rising_edge;} {timing_type : setup_rising;} \
                {timing_type : hold_rising;} {cell_leakage_power : } {when : "CLK&D&Q";} \
                {related_pin : "CLK";\s+rise_power} {min_pulse_width_high : }] {
            if {![regexp $re $body]} { lappend miss $re }
        }
        set n7 "[llength $hatsel::char::slews]x[llength $hatsel::char::loads]"
        set n3 "[llength $cs]x[llength $cs]"
        if {[llength $hatsel::char::slews] < 5 || [llength $hatsel::char::loads] < 5 || [llength $cs] < 3} {
            lappend miss "table sizes $n7 / $n3"
        }
        if {[llength $miss]} { fail ${name}_groups "missing: $miss" } else { pass ${name}_groups "ff, clock, rising_edge $n7, setup/hold $n3, leakage per state" }

        # simulation at the test points
        if {[catch {
            set p [hatsel::char::seq_simulate_cq $cell $corner $cq_slew [expr {$cq_load * $ds}]]
            set sim [dict create cq_rise [dict get $p rise delay] cq_fall [dict get $p fall delay]]
            foreach e {rise fall} {
                dict set sim setup_$e [lindex [hatsel::char::seq_simulate_con $cell $corner setup_$e $su_dslew $su_cslew] 1]
            }
        } err]} { fail ${name}_sim $err; continue }
        set where [format "CLK->Q at CLK slew %.3f ns, load %.4f pF; setup at D slew %.3f, CLK slew %.3f ns" \
            $cq_slew [expr {$cq_load * $ds}] $su_dslew $su_cslew]
        if {[catch {sta_values $lib $cell $corner $ds} sta]} { fail ${name}_sta $sta; continue }
        set c [compare $sim $sta]
        foreach x $c {
            lassign $x k s l e bad
            set msg [format "%s sim %.5f ns, OpenSTA %.5f ns (%.1f %%)" $k $s $l [expr {$e * 100}]]
            if {$bad} { fail ${name}_$k "$msg -- beyond 10 %; $where" } else { pass ${name}_$k $msg }
        }
        # the damaged copy must fail the same comparison on both halved tables
        if {[catch {sta_values $dlib $cell damaged_$corner $ds} dsta]} { fail ${name}_damaged $dsta; continue }
        set dc [compare $sim $dsta]
        set caught {}
        foreach x $dc { if {[lindex $x 4]} { lappend caught [lindex $x 0] } }
        if {"cq_rise" in $caught && "setup_rise" in $caught} {
            pass ${name}_damaged "halved tables caught: $caught"
        } else { fail ${name}_damaged "damaged copy not caught (flagged: $caught): [fmtcmp $dc]" }
    }
}
exit [expr {$::nfail ? 1 : 0}]
