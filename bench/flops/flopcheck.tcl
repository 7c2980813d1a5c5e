# HATSEL flip-flop circuit benches, part 2: transparency, clock-to-Q and
# rough setup, the runner (run_all), the report and the verdicts. Sourced by
# bench/flops/flops.tcl.

namespace eval flops {
    # ---- c. transparency ---------------------------------------------------
    # Q written 0 (edge at 10 ns), CLK held high 10..60 ns while D toggles
    # 6 times; CLK low 60..110 ns, D toggles; then Q written 1 at 120 ns, CLK
    # high to 170 ns with D toggling, low to 220 ns with D toggling.
    # Windows skip 3 ns after each clock edge (clock-to-Q settling).
    proc deck_transp {cell netfile corner} {
        lassign [head $cell $netfile $corner "transparency"] d net vdd
        set cch [list 10 0 60 $vdd 120 0 170 $vdd]
        # DI = !D : D=0 before 10 ns, toggles, D=0 at 60-120 toggling, D=1 for edge 120
        set dch {}
        set dv 0
        foreach t {15 22 29 36 43 50 65 72 79 86 93 100} { set dv [expr {!$dv}]; lappend dch $t [expr {$dv ? 0 : $vdd}] }
        # make D=1 at 110 for the edge at 120
        lappend dch 110 0
        set dv 1
        foreach t {125 132 139 146 153 160 175 182 189 196 203 210} { set dv [expr {!$dv}]; lappend dch $t [expr {$dv ? 0 : $vdd}] }
        append d "VCI CI 0 [steps $vdd $cch]\nVDI DI 0 [steps $vdd $dch]\n"
        append d ".tran 0.05n 220n\n.control\nset noaskquit\nrun\n"
        foreach {nm a b} {h0 13 60 l0 63 120 h1 123 170 l1 173 220} {
            append d "meas tran mx_$nm max v(n_q) from=${a}n to=${b}n\nmeas tran mn_$nm min v(n_q) from=${a}n to=${b}n\n"
            append d "echo R mx_$nm \$&mx_$nm\necho R mn_$nm \$&mn_$nm\n"
        }
        return [list [::hatsel::spice::done $d] $vdd]
    }
    proc check_transp {log vdd what} {
        variable margin
        set r [results $log $what]
        set ok 1; set msg {}
        foreach {nm want lab} {h0 0 "CLK=1,Q=0" l0 0 "CLK=0,Q=0" h1 1 "CLK=1,Q=1" l1 1 "CLK=0,Q=1"} {
            set mx [val $r mx_$nm]; set mn [val $r mn_$nm]
            set dev [expr {$want ? $vdd - $mn : $mx}]
            if {$dev > $margin * $vdd} { set ok 0 }
            lappend msg [format "%s %.0fmV" $lab [expr {$dev * 1000}]]
        }
        return [list $ok [join $msg ", "]]
    }

    # ---- d. clock-to-Q and rough setup ---------------------------------------
    # Q preset to !V by an edge at 5 ns; D goes to V at 20-off ns (off = setup
    # offset, ns); CLK (pin) rises at 20 ns. clock-to-Q = CLK 50% -> Q 50%.
    # The setup sweep keeps the smallest offset whose clock-to-Q stays within
    # 10 % of the value at off = 4 ns (0.1 ns steps from 3 ns down).
    proc deck_timing {cell netfile corner} {
        lassign [head $cell $netfile $corner "timing"] d net vdd
        set h [expr {$vdd / 2.0}]
        append d ".param off=2 dval=1\n"
        # CI: low->high at 5 (CLK rises 5) , CLK falls 10, rises 20 (CI falls at 20)
        append d "VCI CI 0 pwl(0 $vdd 5n $vdd 5.05n 0 10n 0 10.05n $vdd 20n $vdd 20.05n 0 40n 0)\n"
        # DI = !D: D = !dval from 0 (preset edge at 5 ns), D = dval from 20-off ns
        append d ".param v0={$vdd*dval} v1={$vdd*(1-dval)}\n"
        append d "VDI DI 0 pwl(0 {v0} {(20-off)*1e-9} {v0} {(20.05-off)*1e-9} {v1} 40n {v1})\n"
        append d ".tran 0.02n 40n\n.control\nset noaskquit\n"
        set offs {4.0}
        for {set o 3.0} {$o >= -0.4} {set o [expr {$o - 0.1}]} { lappend offs [format %.2f $o] }
        foreach dv {1 0} {
            set i 0
            foreach o $offs {
                append d "alterparam dval=$dv\nalterparam off=$o\nreset\nrun\n"
                append d "meas tran tc when v(n_clk)=$h rise=2\n"
                if {$dv} {
                    append d "meas tran tq when v(n_q)=$h rise=1 td=15n\n"
                } else {
                    append d "meas tran tq when v(n_q)=$h fall=1 td=15n\n"
                }
                append d "meas tran qe find v(n_q) at=39n\n"
                append d "let cq = tq - tc\necho R c${dv}_$i $o \$&cq \$&qe\ndestroy all\n"
                incr i
            }
        }
        return [list [::hatsel::spice::done $d] $offs $vdd]
    }
    # Returns dict: cq_rise cq_fall setup_rise setup_fall (ns)
    proc check_timing {log offs vdd what} {
        variable margin
        set r [results $log $what]
        set out {}
        foreach dv {1 0} tag {rise fall} {
            set nom ""
            set setup ""
            set i 0
            foreach o $offs {
                lassign [dict get $r c${dv}_$i] oo cq qe
                set good [expr {[string is double -strict $cq] && ($dv ? $qe >= (1-$margin)*$vdd : $qe <= $margin*$vdd)}]
                if {$i == 0} {
                    if {!$good} { error "$what: no clean capture with 4 ns setup" }
                    set nom $cq
                } elseif {$good && $cq <= 1.1 * $nom} {
                    set setup $oo
                } else {
                    break
                }
                incr i
            }
            dict set out cq_$tag [expr {$nom * 1e9}]
            dict set out setup_$tag $setup
        }
        return $out
    }
}

namespace eval flops {
    # Run checks (subset of function float transp timing) on CELL from
    # NETFILE at CORNERS. Work dir build/flops/TAG. Returns a dict
    # check,corner -> {ok msg ...}; prints the float table and timing.
    proc run_all {cell netfile tag {corners {tt ss}} {checks {function float transp timing}} {verbose 1}} {
        set dir [rundir $tag]
        set jobs {}; set meta {}
        foreach c $corners {
            if {"function" in $checks} {
                foreach {T ne nm} {10 72 f100M 50 64 f20M} {
                    lassign [deck_function $cell $netfile $c $T $ne 4242] d bits vdd
                    lappend jobs [writedeck $dir fn_${nm}_$c.sp $d]
                    lappend meta [list function $c $nm $bits $vdd]
                }
            }
            if {"float" in $checks} {
                foreach st [float_states] {
                    lassign [deck_float $cell $netfile $c $st] d nodes vdd stack
                    lappend jobs [writedeck $dir fl_[join $st ""]_$c.sp $d]
                    lappend meta [list float $c $st [list $nodes $stack] $vdd]
                }
            }
            if {"transp" in $checks} {
                lassign [deck_transp $cell $netfile $c] d vdd
                lappend jobs [writedeck $dir tr_$c.sp $d]
                lappend meta [list transp $c "" "" $vdd]
            }
            if {"timing" in $checks && [dict get [::hatsel::spice::pvt $c] name] eq "tt_3p30V_25C"} {
                lassign [deck_timing $cell $netfile $c] d offs vdd
                lappend jobs [writedeck $dir tm_$c.sp $d]
                lappend meta [list timing $c "" $offs $vdd]
            }
        }
        set logs [run_decks $jobs]
        set res {}
        foreach m $meta log $logs job $jobs {
            lassign $m kind c x y vdd
            set what "$cell $kind $c [lindex $job 1]"
            if {[catch {
                switch $kind {
                    function { lassign [check_function $log $y $vdd $what] ok msg; dict lappend res function,$c [list $ok "$x: $msg"] }
                    float    { lassign [check_float $log [lindex $y 0] $vdd $what [lindex $y 1]] ok cells; dict lappend res float,$c [list $ok $x $cells] }
                    transp   { lassign [check_transp $log $vdd $what] ok msg; dict lappend res transp,$c [list $ok $msg] }
                    timing   { set t [check_timing $log $y $vdd $what]; dict lappend res timing,$c [list 1 $t] }
                }
            } err]} {
                dict lappend res $kind,$c [list 0 "error: [lindex [split $err \n] 0] ([lindex $job 0]/[lindex $job 1])"]
            }
        }
        if {$verbose} { report $cell $res }
        return $res
    }

    # Print the float table (nodes x states) and timing, one block per corner.
    proc report {cell res} {
        dict for {k v} $res {
            lassign [split $k ,] kind c
            switch $kind {
                float {
                    puts "# $cell floating-node table at $c (worst distance to a rail over base, +1 uA, -1 uA; ! = beyond margin, !moved = state lost; stack = series-stack node on no gate, level not decided)"
                    puts "#   states: CLK D Q"
                    set first [lindex $v 0]
                    if {[llength $first] < 3} { puts "#   [lindex $first 1]"; continue }
                    set nodes {}
                    foreach {n x} [lindex $first 2] { lappend nodes $n }
                    set hdr [format "#   %-8s" node]
                    foreach e $v { lassign [lindex $e 1] ck dv eq; append hdr [format " %-9s" "$ck$dv[expr {$eq ? $dv : !$dv}]"] }
                    puts $hdr
                    foreach n $nodes {
                        set line [format "#   %-8s" $n]
                        foreach e $v {
                            if {[llength $e] < 3} { append line [format " %-9s" err]; continue }
                            append line [format " %-9s" [dict get [lindex $e 2] $n]]
                        }
                        puts $line
                    }
                }
                timing {
                    set t [lindex $v 0 1]
                    if {[llength $t] < 2 || [lindex $v 0 0] == 0} { puts "# $cell timing at $c: $t"; continue }
                    puts [format "# %s timing at %s: clock-to-Q rise %.3f ns, fall %.3f ns; setup (D rise) %s ns, (D fall) %s ns" \
                        $cell $c [dict get $t cq_rise] [dict get $t cq_fall] [dict get $t setup_rise] [dict get $t setup_fall]]
                }
                default {
                    foreach e $v { puts "# $cell $kind $c: [expr {[lindex $e 0] ? "ok" : "BAD"}] [lrange $e 1 end]" }
                }
            }
        }
    }

    # Overall verdict of one check kind over corners: {ok msg}
    proc verdict {res kind} {
        set ok 1; set why {}
        dict for {k v} $res {
            lassign [split $k ,] kd c
            if {$kd ne $kind} continue
            foreach e $v {
                if {![lindex $e 0]} {
                    set ok 0
                    if {$kind eq "float"} {
                        if {[llength $e] < 3} { lappend why "$c [lindex $e 1]"; continue }
                        set bad {}
                        foreach {n x} [lindex $e 2] { if {[string match *!* $x]} { lappend bad "$n=$x" } }
                        lassign [lindex $e 1] ck dv eq
                        lappend why "$c CLK=$ck D=$dv Q=[expr {$eq ? $dv : !$dv}]: $bad"
                    } else { lappend why "$c [lindex $e 1]" }
                }
            }
        }
        return [list $ok [join $why "; "]]
    }
    # Float verdict: all eight states (CLK x D x Q) decide, those with D
    # changed after the edge (Q != D) as much as those with Q = D. NOTES
    # stays empty (kept for the callers of the four-state verdict).
    proc float_split {res} {
        lassign [verdict $res float] ok why
        return [list $ok $why ""]
    }
}
