# Issue 9, "a clean Q": tclsh tests/test_cleanq.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# Every D/CLK/Q flip-flop of lib/hs33_<corner>.lib (a cell with an ff group
# whose next_state and clocked_on are single pins; a clear or preset held
# inactive; $CORNERS, default the three committed corners; HATSEL_LIB_DIR
# overrides the folder) is simulated from its Magic extraction with CLK from
# a linear ramp (20-80 % slew $clk_slew ns as the Liberty's slew thresholds
# define it), D set 7 ns before the edge, Q driving the extracted hs33_inv_1
# whose output Y carries 10 fF; Q rising and Q falling, in one transient
# per cell and corner. Measured: (a) CLK->Q (CLK 50 % -> Q 50 %), (b) the
# next inverter's delay (Q 50 % -> Y 50 %), (c) the shape of the Q edge:
# its 10-90 % time over its 30-70 % time (the bound below). OpenSTA times the
# same path on the Liberty under test (flop -> hs33_inv_1 -> 10 fF, CLK
# input transition $clk_slew ns, propagated so that the flop sees it): PASS
# when CLK->Q and the next inverter's delay are each within 10 % of
# OpenSTA's and the shape is within the bound.
# The shape alone (no Liberty there) at the grid's hard points for
# hs33_dff17: mos_ss and mos_fs at 3.0 V -40 C, mos_ff at 3.6 V -40 C,
# mos_sf at 3.0 V 125 C (the engine's PVT names).
# Guards (each must be caught): a copy of the tt Liberty with every flop's
# Q transition tables halved must fail the next-gate comparison, one with
# its CLK->Q tables halved the CLK->Q comparison (OpenSTA on the copies,
# against the same simulation); a copy of hs33_dff17's extraction with its
# Q joined to a capacitance through a resistance (a slow tail) must fail the
# shape check on an edge whose undamaged shape passes.
# Decks: the engine (tcl/spice.tcl: pvt, subckt, head, instance, run,
# lines); Liberty: tcl/liberty.tcl and tests/resim.tcl (corner, thresholds).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/resim.tcl
set libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C ss_3p00V_125C ff_3p60V_m40C"}]
set gridpts {ss_3p00V_m40C fs_3p00V_m40C ff_3p60V_m40C sf_3p00V_125C}
set gridcells {hs33_dff17}
set required {hs33_dff17 hs33_tgff24 hs33_lrff19 hs33_dfrbp_1}
set clk_slew 0.15   ;# ns, 20-80 % (a Liberty index: no interpolation along CLK slew)
set cload 0.01      ;# pF on the next inverter's output
set tol 0.10
# Shape bound of (t90 - t10) / (t70 - t30) on Q. A straight ramp gives
# 0.8 / 0.4 = 2.0; an S-shaped edge (a stage driven by a slewing input, its
# slope largest in the middle: erf-like) 2.44; a single-pole RC exponential,
# the slowest ends one time constant gives, ln 9 / ln (7/3) = 2.59. The
# capacitance on Q depends on its voltage (junctions, the next gate's input
# going from depletion to inversion) and can stretch one end of the edge:
# the exponential's last 20 % of the swing at 1.5 times the capacitance
# (its 50-30 % band at 1.2 times) gives (0.25 + 0.34 + 1.2 * 0.51 + 1.5 *
# 1.10) / (0.34 + 1.2 * 0.51) = 3.0. Above 3.0 the edge has a second,
# slower phase: a shelf or slow tail at its end, or a slow start from a
# driver whose own input stalls. (The reference stage below, a clean edge
# into the same load, shows where single stages lie at each corner.) Not
# seen by the ratio: a plateau inside 30-70 % (it lowers the ratio).
set shape_hi 3.0
# the damaged copy of the extraction: Q joined through RDMG to CDMG, a
# capacitance the output stage reaches only slowly (Q jumps most of the way,
# then creeps: a slow tail). Cutting the output inverter's widths makes no
# shelf: a weaker single stage, its edge still clean (2.3-2.7 at tt for
# widths x 0.2-0.5).
set rdmg 30k; set cdmg 30f
set ::nfail 0
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc pct {x} { format %+.1f [expr {$x * 100}] }
set dir [hatsel::spice::rundir [file join [hatsel::builddir] test_cleanq]]
set t_start [clock milliseconds]

# ---- the flops of a Liberty ---------------------------------------------
# LIB -> dict cell -> {clk D d D q Q held {PIN value ...} free {PIN ...}}:
# cells with an ff group (next_state and clocked_on single pins, Q the
# output whose function is the state); a clear/preset pin held at the value
# that makes it inactive; other outputs (Q_N) left open.
proc lib_flops {lib} {
    set out [dict create]
    foreach {- c} [regexp -all -inline {\mcell\s*\(\s*"?(\w+)"?\s*\)} [hatsel::lib::text $lib]] {
        set body [hatsel::lib::cell $lib $c]
        set ff ""
        foreach it $body { if {[lindex $it 0] eq "group" && [lindex $it 1] eq "ff"} { set ff $it } }
        if {$ff eq ""} continue
        set iq [lindex $ff 2 0]
        set items [lindex $ff 3]
        set d [hatsel::lib::attr $items next_state]; set ck [hatsel::lib::attr $items clocked_on]
        if {![regexp {^\w+$} $d] || ![regexp {^\w+$} $ck]} continue
        set pins [resim::pins $lib $c]
        set q ""; set free {}
        dict for {p g} $pins {
            if {[hatsel::lib::attr $g direction] ne "output"} continue
            if {[string trim [hatsel::lib::attr $g function] \"] eq $iq} { set q $p } else { lappend free $p }
        }
        if {$q eq ""} continue
        # the asynchronous pins: the one assignment that makes every
        # clear/preset expression false (postfix ' written as !)
        set exprs {}; set names {}
        foreach a {clear preset} {
            set x [hatsel::lib::attr $items $a]
            if {$x eq ""} continue
            set x [regsub -all {(\w+)\s*'} $x {!\1}]
            lappend exprs $x
            foreach n [regexp -all -inline {\m[A-Za-z_]\w*\M} $x] { if {$n ni $names} { lappend names $n } }
        }
        set held ""
        foreach s [resim::states $names] {
            if {![llength [lmap x $exprs {expr {[resim::evalfn $x $s] ? 1 : [continue]}}]]} { set held $s; break }
        }
        if {[llength $names] && $held eq ""} { error "$lib: $c: no state holds [join $exprs { and }] inactive" }
        foreach p [dict keys $pins] {
            if {$p ni [concat $d $ck $q $free [dict keys $held]]} { error "$lib: $c: input $p neither D, CLK nor a clear/preset" }
        }
        dict set out $c [dict create clk $ck d $d q $q held $held free $free]
    }
    return $out
}

# Measures NAME19 (10 -> 90 % time) and NAME37 (30 -> 70 %) of NODE's EDGE
# (rise/fall) after TD; V the swing.
proc shape_meas {name node edge V td} {
    # the 10 30 70 90 % levels in the order the edge crosses them
    set lv [lmap f {0.1 0.3 0.7 0.9} {expr {$f * $V}}]
    if {$edge eq "fall"} { set lv [lreverse $lv] }
    lassign $lv a b c d
    return "meas tran ${name}19 trig v($node) val=$a $edge=1 td=$td targ v($node) val=$d $edge=1 td=$td
meas tran ${name}37 trig v($node) val=$b $edge=1 td=$td targ v($node) val=$c $edge=1 td=$td\n"
}

# ---- the deck ---------------------------------------------------------------
# CLK pulses (50 % points, high 6 ns): a preset edge at 1 ns writes Q = 0;
# D rises at 8 ns; the edge at 15 ns makes Q rise; D falls at 22 ns; the edge
# at 29 ns makes Q fall. 8 ns of CLK low before each measured edge.
set edges {r 15e-9 rise f 29e-9 fall}
proc deck {cell fp pvt thr netdir title} {
    global clk_slew cload edges
    set V [dict get $pvt vdd]
    set fl [hatsel::spice::subckt $cell [hatsel::spice::netfile $cell $netdir]]
    set iv [hatsel::spice::subckt hs33_inv_1 [hatsel::spice::netfile hs33_inv_1 ext]]
    set pins [concat [dict get $fp d] [dict get $fp clk] [dict keys [dict get $fp held]] [dict get $fp q] [dict get $fp free] VDD VSS]
    set d [hatsel::spice::head -pvt $pvt -title [list "$title (tests/test_cleanq.tcl)"] \
        -netlist "[dict get $fl text]\n[dict get $iv text]" \
        -inst [hatsel::spice::instance x1 $cell [dict get $fl ports] $pins "$cell: [dict get $fl origin]"]]
    # the next gate: hs33_inv_1 from Q to y, y loaded
    set q [hatsel::spice::node [dict get $fp q]]; set ci [hatsel::spice::node [dict get $fp clk]]
    set m [dict create A $q Y n_y VDD vdd VSS vss]
    foreach p [dict get $iv ports] { if {![dict exists $m $p]} { error "hs33_inv_1 has port $p" } }
    append d "xnext [join [lmap p [dict get $iv ports] {dict get $m $p}]] hs33_inv_1\ncy n_y 0 [hatsel::spice::fmt [expr {$cload * 1e-12}]]\n"
    dict for {p v} [dict get $fp held] { append d "vh_[string tolower $p] [hatsel::spice::node $p] 0 [expr {$v ? $V : 0}]\n" }
    # CLK: full swing in T = 20-80 % slew / (0.8 - 0.2)
    set T [expr {$clk_slew * 1e-9 / ([dict get $thr hi] - [dict get $thr lo])}]
    set ck "0 0"
    foreach t {1e-9 15e-9 29e-9} {
        foreach {t50 a b} [list $t 0 $V [expr {$t + 6e-9}] $V 0] {
            append ck " [hatsel::spice::fmt [expr {$t50 - $T / 2}]] $a [hatsel::spice::fmt [expr {$t50 + $T / 2}]] $b"
        }
    }
    append d "vclk [hatsel::spice::node [dict get $fp clk]] 0 pwl($ck)\n"
    append d "vd [hatsel::spice::node [dict get $fp d]] 0 pwl(0 0 8n 0 8.1n $V 22n $V 22.1n 0)\n"
    # the reference stage: hs33_inv_1 from the CLK ramp into the same load
    # as Q (another hs33_inv_1 and 10 fF): a clean edge, for the bound
    append d "xref_a [join [lmap p [dict get $iv ports] {dict get [dict merge $m [dict create A $ci Y n_rq]] $p}]] hs33_inv_1\n"
    append d "xref_b [join [lmap p [dict get $iv ports] {dict get [dict merge $m [dict create A n_rq Y n_ry]] $p}]] hs33_inv_1\n"
    append d "cry n_ry 0 [hatsel::spice::fmt [expr {$cload * 1e-12}]]\n"
    append d ".control\ntran 1p 36n 0 5p\n"
    set vin [expr {$V * [dict get $thr in]}]; set vout [expr {$V * [dict get $thr out]}]
    foreach {e te oe} $edges {
        set ye [expr {$oe eq "rise" ? "fall" : "rise"}]
        set td [hatsel::spice::fmt [expr {$te - 1e-9}]]
        append d [shape_meas w_$e $q $oe $V $td]
        # the reference stage's edges: at the CLK rise (falls) and fall (rises)
        set tr [expr {$e eq "r" ? $te : $te - 8e-9}]
        append d [shape_meas rw_$e n_rq $ye $V [hatsel::spice::fmt [expr {$tr - 1e-9}]]]
        # input threshold of the driven pin -> output threshold of the driver
        foreach {nm x tx y ty} [list cq $ci rise $q $oe nx $q $oe n_y $ye] {
            append d "meas tran ${nm}_$e trig v($x) val=$vin $tx=1 td=$td targ v($y) val=$vout $ty=1 td=$td\n"
        }
        # Q's slew as the Liberty's thresholds define it (printed, not checked)
        lassign [list [expr {$V * [dict get $thr lo]}] [expr {$V * [dict get $thr hi]}]] a b
        if {$oe eq "fall"} { lassign [list $b $a] a b }
        append d "meas tran sl_$e trig v($q) val=$a $oe=1 td=$td targ v($q) val=$b $oe=1 td=$td\n"
        # Q before the edge and 5 ns after it (the captures happened)
        append d "meas tran q0_$e find v($q) at=$td\nmeas tran q1_$e find v($q) at=[hatsel::spice::fmt [expr {$te + 5e-9}]]\n"
        # one line per measure: a failed one leaves its line without a value
        foreach {k x} [list cq cq_$e nx nx_$e w19 w_${e}19 w37 w_${e}37 q0 q0_$e q1 q1_$e rw19 rw_${e}19 rw37 rw_${e}37 sl sl_$e] {
            append d "echo R $e $k \$&$x\n"
        }
    }
    return [hatsel::spice::done $d]
}

# ---- OpenSTA on the Liberty under test --------------------------------------
# CELL -> hs33_inv_1 -> CLOAD; CLK's input transition reaches the flop
# (propagated clock: an ideal clock's slew would be 0); held pins by case
# analysis. -> dict rise|fall (Q's edge) -> {clkslew cq qslew nx}, or error.
proc sta_path {lib cell fp tag} {
    global dir clk_slew cload
    set held [dict get $fp held]
    set ports [concat clk d [lmap p [dict keys $held] {string tolower $p}] y]
    set conn [list .[dict get $fp clk](clk) .[dict get $fp d](d) .[dict get $fp q](q)]
    foreach p [dict keys $held] { lappend conn .$p\([string tolower $p]) }
    foreach p [dict get $fp free] { lappend conn .$p\() }
    set v "module cleanq ([join $ports {, }]);\n  input [join [lrange $ports 0 end-1] {, }];\n  output y;\n  wire q;\n"
    append v "  $cell f ([join $conn {, }]);\n  hs33_inv_1 i (.A(q), .Y(y));\nendmodule\n"
    hatsel::spice::write_file $dir/$tag.v $v
    set s "read_liberty [file normalize $lib]\nread_verilog $dir/$tag.v\nlink_design cleanq\n"
    append s "create_clock -name clk -period 100 \[get_ports clk\]\nset_propagated_clock \[all_clocks\]\n"
    append s "set_input_transition $clk_slew \[get_ports clk\]\nset_input_delay 0 -clock clk \[get_ports d\]\n"
    dict for {p x} $held { append s "set_case_analysis $x \[get_ports [string tolower $p]\]\n" }
    append s "set_load $cload \[get_ports y\]\nset_output_delay 0 -clock clk \[get_ports y\]\n"
    # Q rises: y falls
    foreach {qe ye} {rise fall fall rise} { append s "puts \"EDGE $qe\"\nreport_checks -${ye}_to \[get_ports y\] -fields {slew cap} -digits 5\n" }
    hatsel::spice::write_file $dir/$tag.sta "${s}exit\n"
    if {[catch {exec sta -no_init -no_splash -exit $dir/$tag.sta 2>@1} out]} { error "OpenSTA: [string range $out 0 300]" }
    set r [dict create]
    foreach blk [lrange [split [string map [list "EDGE " \x01] $out] \x01] 1 end] {
        set qe [lindex $blk 0]
        set got [dict create]
        foreach l [split $blk \n] {
            # "cap slew delay time ^|v inst/pin (cell)": the numbers before the edge mark
            if {![regexp {^\s*([-0-9.\s]+?)\s+([v^])\s+(\S+)\s+\((\w+)\)} $l -> nums - pin]} continue
            if {$pin eq "f/[dict get $fp clk]"} { dict set got clkslew [lindex $nums end-2] }
            if {$pin eq "f/[dict get $fp q]"} { dict set got cq [lindex $nums end-1]; dict set got qslew [lindex $nums end-2] }
            if {$pin eq "i/Y"} { dict set got nx [lindex $nums end-1] }
        }
        foreach k {clkslew cq qslew nx} { if {![dict exists $got $k]} { error "OpenSTA ($qe): no $k in the report:\n$blk" } }
        dict set r $qe $got
    }
    if {[dict size $r] != 2} { error "OpenSTA: no report for both edges:\n[string range $out 0 600]" }
    return $r
}

# ---- the damaged extraction ------------------------------------------------
# A copy of CELL's extraction in folder DST with Q joined through R to a
# capacitance C to VSS, inside the subcircuit.
proc damage {cell q dst r c} {
    set t [hatsel::spice::slurp [hatsel::spice::netfile $cell ext]]
    if {![regexp -indices -line -nocase "^\\.subckt\\s+$cell\\s" $t m]
        || ![regexp -indices -line -nocase -start [lindex $m 1] {^\.ends} $t m]} { error "no .subckt $cell ... .ends" }
    set e [lindex $m 0]
    set t [string replace $t $e $e "Rdmg $q q_dmg $r\nCdmg q_dmg VSS $c\n[string index $t $e]"]
    file mkdir $dst
    hatsel::spice::write_file [file join $dst $cell.spice] $t
}

# ---- the run ------------------------------------------------------------------
set jobs {}; set meta {}
proc job {name text what} {
    global dir jobs meta
    hatsel::spice::write_file $dir/$name.sp $text
    lappend jobs [list $dir $name.sp]; lappend meta $what
}
set flops [dict create]; set libs [dict create]
foreach c $corners {
    set lib [file join $libdir hs33_$c.lib]
    if {![file readable $lib]} { fail cleanq_$c "no Liberty $lib"; continue }
    # the corner from the Liberty, the engine's PVT of its name: they agree
    if {[catch {
        set thr [resim::corner $lib]
        set pvt [hatsel::spice::pvt $c]
        foreach k {model vdd temp} {
            lassign [list [dict get $thr $k] [dict get $pvt $k]] a b
            if {$k eq "model" ? $a ne $b : $a != $b} { error "$lib has $k $a, the engine's $c $b" }
        }
        set fl [lib_flops $lib]
    } err]} { fail cleanq_$c $err; continue }
    dict set libs $c [list $lib $thr $pvt]
    foreach r $required { if {![dict exists $fl $r]} { fail cleanq_${r}_$c "not a D/CLK/Q flip-flop of $lib" } }
    # registered flops missing from the Liberty: skipped only if left out
    # on purpose (tcl/char.tcl not_characterized), named
    dict for {func e} $hatsel::registry {
        if {[dict get $e seq] eq ""} continue
        foreach cell [hatsel::all_cells] {
            if {[lindex [hatsel::parse_name $cell] 0] ne $func || [dict exists $fl $cell]} continue
            if {[dict exists $::hatsel::char::not_characterized $cell]} {
                puts "# $cell skipped at $c: absent from $lib (tcl/char.tcl not_characterized)"
            } else { fail cleanq_${cell}_$c "a registered flip-flop absent from $lib" }
        }
    }
    dict for {cell fp} $fl {
        dict set flops $cell $fp
        if {[catch {job ${cell}_$c [deck $cell $fp $pvt $thr ext "$cell at $c"] [list lib $cell $c ext]} err]} { fail cleanq_${cell}_$c $err }
    }
}
if {![dict size $libs]} { puts "FAIL cleanq: no Liberty read"; exit 1 }
# the grid's hard points (shape only) and the damaged extraction, with the
# first Liberty's thresholds and pins
lassign [dict get $libs [lindex [dict keys $libs] 0]] lib0 thr0
set dmg [file join $dir damaged]
foreach cell $gridcells {
    if {![dict exists $flops $cell]} { fail cleanq_grid_$cell "not in the Liberty: no pins"; continue }
    foreach p $gridpts {
        # a committed corner: the shape is checked there with the Liberty
        if {[dict exists $libs $p]} { puts "# $cell at $p: the shape is checked with the Liberty (cleanq_${cell}_${p}_q*)"; continue }
        if {[catch {job ${cell}_grid_$p [deck $cell [dict get $flops $cell] [hatsel::spice::pvt $p] $thr0 ext "$cell at $p"] [list grid $cell $p ext]} err]} { fail cleanq_grid_${cell}_$p $err }
    }
}
set dcell hs33_dff17; set dcorner [lindex $corners 0]
if {[dict exists $flops $dcell] && [dict exists $libs $dcorner]} {
    if {[catch {
        damage $dcell [dict get $flops $dcell q] $dmg $rdmg $cdmg
        job ${dcell}_damaged [deck $dcell [dict get $flops $dcell] [lindex [dict get $libs $dcorner] 2] [lindex [dict get $libs $dcorner] 1] $dmg "$dcell, Q through $rdmg to $cdmg"] [list damaged $dcell $dcorner $dmg]
    } err]} { fail guard_shape_$dcell $err }
}
puts stderr "test_cleanq: [llength $jobs] decks"
set logs [hatsel::spice::run $jobs [expr {min(3, [hatsel::spice::jobs])}]]

# ---- verdicts -----------------------------------------------------------------
set fields {cq nx w19 w37 q0 q1 rw19 rw37 sl}
# a log's R lines -> dict r|f -> dict of FIELDS (s, V)
proc sim_values {log what} {
    global fields
    set out [dict create]
    foreach l [hatsel::spice::lines $log R $what] { dict set out [lindex $l 0] [lindex $l 1] [lindex $l 2] }
    foreach e {r f} {
        foreach k $fields {
            set x [expr {[dict exists $out $e $k] ? [dict get $out $e $k] : ""}]
            if {![string is double -strict $x]} { error "$what: measure $k of the Q [expr {$e eq "r" ? "rise" : "fall"}] failed" }
        }
    }
    return $out
}
proc inbound {x} { expr {$x <= $::shape_hi} }
proc ratio {v k} { expr {[dict get $v ${k}19] / [dict get $v ${k}37]} }
# Q's levels before and 5 ns after the edge: the capture happened
proc captured {v oe V} {
    lassign [list [dict get $v q0] [dict get $v q1]] a b
    if {$oe eq "fall"} { lassign [list [expr {$V - $a}] [expr {$V - $b}]] a b }
    expr {$a < 0.1 * $V && $b > 0.9 * $V}
}
proc shape_text {v} { format "shape %.3f" [ratio $v w] }
set bounds $shape_hi

# the simulated values of every job, and the reference stages per corner
set sims [dict create]; set refs [dict create]
foreach m $meta log $logs {
    lassign $m kind cell c
    set name [expr {$kind eq "lib" ? "cleanq_${cell}_$c" : $kind eq "grid" ? "cleanq_shape_${cell}_$c" : "guard_shape_$cell"}]
    if {[catch {sim_values $log "$cell at $c ($kind)"} v]} { fail $name [lindex [split $v \n] 0]; continue }
    dict set sims $kind,$cell,$c $v
    if {$kind ne "damaged" && ![dict exists $refs $c]} { dict set refs $c $v }
}
dict for {c v} $refs {
    set r [ratio [dict get $v r] rw]; set f [ratio [dict get $v f] rw]
    set msg [format "hs33_inv_1 from the CLK ramp into hs33_inv_1 + 10 fF: shape fall %.2f, rise %.2f, bound %s" $r $f $bounds]
    if {[inbound $r] && [inbound $f]} { pass cleanq_refstage_$c $msg } else { fail cleanq_refstage_$c "$msg: a clean edge above the bound" }
}

# CELL at corner C against the Liberty LIB's OpenSTA path: per Q edge
# {ok text}; the text names the simulated and OpenSTA numbers
proc compare {v sta V} {
    global tol clk_slew
    set out [dict create]
    foreach {e oe} {r rise f fall} {
        set s [dict get $v $e]; set t [dict get $sta $oe]
        set ok [captured $s $oe $V]
        set txt [expr {$ok ? "" : [format "no clean capture (Q %.2f V before, %.2f V after); " [dict get $s q0] [dict get $s q1]]}]
        if {abs([dict get $t clkslew] - $clk_slew) > 1e-4} { set ok 0; append txt "OpenSTA's CLK slew [dict get $t clkslew], not $clk_slew; " }
        foreach {k what} {cq CLK->Q nx "next inverter"} {
            set sim [expr {[dict get $s $k] * 1e9}]; set lib [dict get $t $k]
            set err [expr {($lib - $sim) / $sim}]
            if {abs($err) > $tol} { set ok 0 }
            append txt [format "%s SPICE %.4f / OpenSTA %.4f ns (%s %%); " $what $sim $lib [pct $err]]
        }
        append txt [format "Q slew SPICE %.4f / OpenSTA %.4f ns (not checked); " [expr {[dict get $s sl] * 1e9}] [dict get $t qslew]]
        append txt [shape_text $s]
        if {![inbound [ratio $s w]]} { set ok 0; append txt " above the bound $bounds" }
        dict set out $oe [list $ok $txt]
    }
    return $out
}

set stas [dict create]
dict for {c l} $libs {
    lassign $l lib thr pvt
    dict for {cell fp} [lib_flops $lib] {
        if {![dict exists $sims lib,$cell,$c]} continue
        if {[catch {sta_path $lib $cell $fp sta_${cell}_$c} sta]} { fail cleanq_${cell}_$c [lindex [split $sta \n] 0]; continue }
        dict set stas $cell,$c $sta
        dict for {oe r} [compare [dict get $sims lib,$cell,$c] $sta [dict get $pvt vdd]] {
            lassign $r ok txt
            set n cleanq_${cell}_${c}_q$oe
            if {$ok} { pass $n $txt } else { fail $n "$txt -- beyond [expr {round($tol * 100)}] % or out of the shape bound" }
        }
    }
}
# the grid's hard points: the shape of both Q edges (and the captures)
foreach k [dict keys $sims grid,*] {
    lassign [split $k ,] - cell p
    set v [dict get $sims $k]; set V [dict get [hatsel::spice::pvt $p] vdd]
    foreach {e oe} {r rise f fall} {
        set s [dict get $v $e]
        set txt [format "%s, CLK->Q %.4f ns, model %s" [shape_text $s] [expr {[dict get $s cq] * 1e9}] [dict get [hatsel::spice::pvt $p] model]]
        if {![captured $s $oe $V]} { fail cleanq_shape_${cell}_${p}_q$oe "no clean capture; $txt" } elseif {
            [inbound [ratio $s w]]} { pass cleanq_shape_${cell}_${p}_q$oe "$txt, bound $bounds" } else {
            fail cleanq_shape_${cell}_${p}_q$oe "$txt above the bound $bounds" }
    }
}

# ---- guards ---------------------------------------------------------------------
# The damaged extraction must fail the shape check on an edge whose
# undamaged shape (same corner) passes it.
if {[dict exists $sims damaged,$dcell,$dcorner] && [dict exists $sims lib,$dcell,$dcorner]} {
    set v [dict get $sims damaged,$dcell,$dcorner]; set v0 [dict get $sims lib,$dcell,$dcorner]
    set caught 0; set txt {}
    foreach {e oe} {r rise f fall} {
        set x [ratio [dict get $v $e] w]; set x0 [ratio [dict get $v0 $e] w]
        if {![inbound $x] && [inbound $x0]} { set caught 1 }
        lappend txt [format "Q %s %.3f (undamaged %.3f)" $oe $x $x0]
    }
    set txt "$dcell with Q through $rdmg to $cdmg at $dcorner: shape [join $txt {, }], bound $bounds"
    if {$caught} { pass guard_shape_$dcell "caught: $txt" } else { fail guard_shape_$dcell "not caught: $txt" }
}

# A copy of LIB (written to OUT) with the tables TABLES of each flop's
# CLK -> Q arc (pin Q, related_pin CLK, timing_type rising_edge) times F.
# -> the number of tables scaled.
proc block_end {t i} {
    # the brace closing the block whose opening brace is at I
    set depth 0
    for {set j $i} {$j < [string length $t]} {incr j} {
        set ch [string index $t $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { if {[incr depth -1] == 0} { return $j } }
    }
    error "unbalanced braces from $i"
}
# the groups "KIND (ARG) {...}" in T[A, B]: list of {start end arg}
proc blocks {t kind a b} {
    set out {}
    foreach {m am} [regexp -all -indices -start $a -inline "\\m$kind\\s*\\(\\s*\"?(\[^\")\]*?)\"?\\s*\\)\\s*\\x7b" $t] {
        lassign $m s e
        if {$s > $b} break
        set ce [block_end $t $e]
        if {$ce <= $b} { lappend out [list $s $ce [string range $t {*}$am]] }
    }
    return $out
}
proc damage_lib {lib flops tables f out} {
    set t [hatsel::spice::slurp $lib]
    set edits {}
    foreach cb [blocks $t cell 0 [string length $t]] {
        lassign $cb cs ce cell
        if {![dict exists $flops $cell]} continue
        set fp [dict get $flops $cell]
        foreach pb [blocks $t pin $cs $ce] {
            lassign $pb ps pe pin
            if {$pin ne [dict get $fp q]} continue
            foreach tb [blocks $t timing $ps $pe] {
                lassign $tb ts te
                set tt [string range $t $ts $te]
                if {![regexp "related_pin\\s*:\\s*\"?[dict get $fp clk]\"?\\s*;" $tt] || ![regexp {timing_type\s*:\s*"?rising_edge"?\s*;} $tt]} continue
                foreach tn $tables {
                    foreach xb [blocks $t $tn $ts $te] {
                        lassign $xb xs xe
                        if {![regexp -indices -start $xs {values\s*\(([^;]*)\)\s*;} $t - vi] || [lindex $vi 1] > $xe} { error "$cell: $tn without values" }
                        set vt [string range $t {*}$vi]; set new ""; set last 0
                        foreach m [regexp -all -indices -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $vt] {
                            append new [string range $vt $last [expr {[lindex $m 0] - 1}]] [format %.5f [expr {[string range $vt {*}$m] * $f}]]
                            set last [expr {[lindex $m 1] + 1}]
                        }
                        lappend edits [list {*}$vi $new[string range $vt $last end]]
                    }
                }
            }
        }
    }
    foreach ed [lsort -integer -decreasing -index 0 $edits] { set t [string replace $t {*}$ed] }
    file mkdir [file dirname $out]
    hatsel::spice::write_file $out $t
    return [llength $edits]
}

# The damaged Liberties (the first corner's, every flop's arc): OpenSTA on
# each against the same simulation; each flop must fail the comparison the
# damage aims at (either Q edge beyond the tolerance).
if {[dict exists $libs $dcorner]} {
    lassign [dict get $libs $dcorner] lib thr pvt
    set fl [lib_flops $lib]
    foreach {g tables k what} {
        guard_lib_qslew {rise_transition fall_transition} nx "next inverter"
        guard_lib_cq {cell_rise cell_fall} cq CLK->Q
    } {
        set dl [file join $dir $g [file tail $lib]]
        if {[catch {damage_lib $lib $fl $tables 0.5 $dl} n] || $n != 2 * [dict size $fl]} { fail $g "[join $tables /] of [dict size $fl] flops: $n tables scaled"; continue }
        set caught {}; set missed {}
        dict for {cell fp} $fl {
            if {![dict exists $sims lib,$cell,$dcorner]} continue
            if {[catch {sta_path $dl $cell $fp ${g}_$cell} sta]} { lappend missed "$cell: [lindex [split $sta \n] 0]"; continue }
            set v [dict get $sims lib,$cell,$dcorner]; set errs {}; set hit 0
            foreach {e oe} {r rise f fall} {
                set sim [expr {[dict get $v $e $k] * 1e9}]; set x [dict get $sta $oe $k]
                set err [expr {($x - $sim) / $sim}]
                if {abs($err) > $tol} { set hit 1 }
                lappend errs "Q $oe [pct $err] %"
            }
            lappend [expr {$hit ? "caught" : "missed"}] "$cell ([join $errs {, }])"
        }
        set txt "[join $tables /] of the CLK->Q arcs x 0.5 in a copy of [file tail $lib], $what vs SPICE"
        if {[llength $missed] || ![llength $caught]} { fail $g "not caught for [join $missed {; }] ($txt; caught: [join $caught {; }])" } else { pass $g "caught for all [llength $caught]: $txt: [join $caught {; }]" }
    }
}

puts [format "# test_cleanq: %d decks, %.1f s" [llength $jobs] [expr {([clock milliseconds] - $t_start) / 1000.0}]]
exit [expr {$::nfail ? 1 : 0}]
