# The bench of tests/test_cleanq.tcl (issue 9, a clean Q): the flops of a
# Liberty, the deck (flop -> hs33_inv_1 -> 10 fF, Q edge shape measures),
# OpenSTA on the same path, the damaged extraction and damaged Liberty
# copies. Reads the globals clk_slew, cload, edges and dir of the test.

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
