# HATSEL characterization of a flip-flop with an active-low asynchronous
# clear and a Q_N output (registry seq {... qn Q_N clear RESET_B'}:
# hs33_dfrbp_1). Sourced by tcl/char.tcl. The flop benches of charseq*.tcl
# run unchanged with RESET_B held at VDD (a source added to their deck
# head, rst_hold); these benches add (see docs/char.md "Flip-flop with
# clear"):
#   cqn     CLK->Q_N: the clock-to-Q bench on Q_N (its edges inverted)
#   rq rqn  RESET_B->Q (fall) and RESET_B->Q_N (rise) over RESET_B slew x
#           load, and the RESET_B pin energy and capacitance
#   recovery, removal  RESET_B release vs CLK rising, bisection in ngspice
#           (seq_bisect): recovery = push-out of the capture of D = 1;
#           removal = Q stays reset (quiet)
#   misc    leakage with RESET_B = 0 and the RESET_B low pulse width

namespace eval hatsel::char {
    # brackets (ns) of x = RESET_B 50 % before (recovery) / after (removal)
    # CLK 50 %
    variable rst_range [dict create recovery {-2.0 4.0} removal {-2.0 4.0}]

    proc rst_pin {info} { return [string trim [dict get $info seq clear] "!'"] }
    proc rst_check {cell seq ins outs} {
        set c [dict get $seq clear]
        if {![regexp {^(?:!([A-Za-z_]\w*)|([A-Za-z_]\w*)')$} $c -> a b] || "$a$b" ni $ins} {
            fail "cell $cell: seq clear '$c' is not an active-low input pin (PIN' or !PIN)"
        }
        if {![dict exists $seq qn]} { fail "cell $cell: a flop with a clear is characterized with its qn output" }
    }
    # the source holding RESET_B inactive in the flop benches
    proc rst_hold {info cinfo} {
        if {![dict exists $info seq clear]} { return "" }
        return "vrb [seq_node [rst_pin $info]] 0 [fmt [dict get $cinfo vdd]]\n"
    }
    # INFO for a deck that drives RESET_B itself / that watches Q_N
    proc rst_free {info} { dict unset info seq clear; return $info }
    proc rst_qn {info} { dict set info seq q [dict get $info seq qn]; return $info }

    # ---- RESET_B arc bench ------------------------------------------------
    # Per point {tag slew load}: RESET_B high, a preset edge writes Q = 1
    # (D = 1), CLK back low after the settling window (at ss, 0.15 pF, Q
    # was still rising 2 ns after the edge); window 1: RESET_B falls at the point's slew
    # (OUT moves: Q falls, or Q_N rises with INV); window 2: RESET_B rises,
    # window 3: falls again (Q stays 0: the pin's own energy and charge).
    # OUT alone is loaded. Lines: R tag T W o50 o20 o80 ve1 ve3 vs1 (qdd qss qin) x3
    proc rst_deck_arc {info cinfo net outp inv points wf} {
        use seq_fast seq_thigh
        lassign [seq_pins $info] ck dp
        set V [dict get $cinfo vdd]
        set ds [dict get $info dscale]
        set d [deck_head [rst_free $info] $cinfo $net [step_opts]]
        append d "vclk [seq_node $ck] 0 pwl(0 0 1 0)\nvd [seq_node $dp] 0 [fmt $V]\nvrb [seq_node [rst_pin $info]] 0 pwl(0 0 1 0)\n"
        set out [seq_node $outp]
        append d "cl $out 0 1f\n.control\nset noaskquit\nset numdgt=10\n"
        set Tf [seq_ramp $seq_fast]
        set edge [lindex {fall rise} $inv]
        foreach pt $points {
            lassign $pt tag slew load
            lassign [seq_window $slew $load $ds $wf] T tau W
            # CLK high for the window: Q = 1 settles through the load first
            set p0 0.1e-9
            set f0 [expr {$p0 + $Tf + max($seq_thigh * 1e-9, $W)}]
            set tA [expr {$f0 + $Tf + 1e-9}]
            set tB [expr {$tA + $W}]
            set tC [expr {$tB + $W}]
            set clk [list 0 0 $p0 0 [expr {$p0 + $Tf}] $V $f0 $V [expr {$f0 + $Tf}] 0]
            set rb [list 0 $V $tA $V [expr {$tA + $T}] 0 $tB 0 [expr {$tB + $T}] $V $tC $V [expr {$tC + $T}] 0]
            set tmax [tstep $tau $T]
            append d "alter @vclk\[pwl\] = [seq_pwl $clk 6]\nalter @vrb\[pwl\] = [seq_pwl $rb 8]\n"
            append d "alter cl = [fmt [expr {$load * 1e-12}]]\n"
            append d "tran [fmt $tmax] [fmt [expr {($tC + $W) * 1.001}]] 0 [fmt $tmax]\n"
            foreach {nm f} {o50 0.5 o20 0.2 o80 0.8} {
                append d "meas tran $nm when v($out)=[fmt [expr {$V * $f}]] $edge=1 td=[fmt $tA]\nlet $nm = $nm - [fmt $tA]\n"
            }
            append d "meas tran ve1 find v($out) at=[fmt $tB]\nmeas tran ve3 find v($out) at=[fmt [expr {$tC + $W}]]\n"
            append d "meas tran vs1 find v($out) at=[fmt $tA]\n"
            set vals {}
            foreach k {1 2 3} s [list $tA $tB $tC] {
                append d [meas_charge $k $s [expr {$s + $W}] vrb]
                lappend vals "\$&qdd_$k" "\$&qss_$k" "\$&qin_$k"
            }
            append d "echo R $tag [fmt $T] [fmt $W] \$&o50 \$&o20 \$&o80 \$&ve1 \$&ve3 \$&vs1 [join $vals { }]\ndestroy all\n"
        }
        return [::hatsel::spice::done $d]
    }

    # ---- recovery / removal ------------------------------------------------
    # Deck: KIND at POINTS {tag rbslew clkslew} (one CLK slew per deck). D = 1,
    # RESET_B low from the start (Q = 0), CLK rises once at tcs. Recovery:
    # RESET_B rises x before the CLK edge; pass = Q rises with a clock-to-Q
    # within 1.1 x that of a release 0.5 ns after the start. Removal: RESET_B
    # rises x after the edge; pass = Q stays below 10 % of VDD from the edge
    # until 3 ns after the latest release.
    proc rst_deck_con {info cinfo net kind points} {
        use seq_cload seq_tmax seq_cslews rguess rst_range
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set ds [dict get $info cscale]
        set load [expr {$seq_cload * $ds}]
        set tau [expr {$rguess * 1e3 * $seq_cload * 1e-12}]
        set range [dict get $rst_range $kind]
        lassign $range lo hi
        set Tc [seq_ramp [lindex $points 0 2]]
        set Tm [seq_ramp [lindex $seq_cslews end]]
        set tcs [expr {($hi + 1.2) * 1e-9 + $Tm}]
        set tc [expr {$tcs + $Tc / 2.0}]
        set far [expr {$tc + ($hi + 10.0) * 1e-9 + $Tm}]
        set d [deck_head [rst_free $info] $cinfo $net]
        append d "vclk [seq_node $ck] 0 pwl(0 0 [fmt $tcs] 0 [fmt [expr {$tcs + $Tc}]] [fmt $V])\nvd [seq_node $dp] 0 [fmt $V]\n"
        append d "vrb [seq_node [rst_pin $info]] 0 pwl(0 0 1 0)\ncl [seq_node $qp] 0 [fmt [expr {$load * 1e-12}]]\n"
        append d ".control\nset noaskquit\nset numdgt=10\n"
        set k 0
        set done {}
        foreach pt $points {
            lassign $pt tag rsl
            set pred [seq_pred_expr $tag $done $seq_cslews]
            lappend done $tag
            set Tr [seq_ramp $rsl]
            set sg [expr {$kind eq "recovery" ? "-" : "+"}]
            set setup "let ta = [fmt [expr {$tc - $Tr / 2.0}]] $sg @X@\nlet tb = ta + [fmt $Tr]\n"
            append setup "alter @vrb\[pwl\] = \[ 0 0 \$&ta 0 \$&tb [fmt $V] [fmt $far] [fmt $V] \]"
            if {$kind eq "recovery"} {
                set xnom [expr {$tc - $Tr / 2.0 - 0.5e-9}]
                set tnom [expr {$tcs + $Tc + 3e-9 + 6 * $tau}]
                lassign [list rise "[fmt $tc] + 2 * \$nom + 0.5e-9" ""] qedge stop quiet
            } else {
                set xnom [expr {($hi + 1.0) * 1e-9}]
                set tnom [expr {$tc + ($hi + 3.0) * 1e-9}]
                lassign [list fall "" lo] qedge stop quiet
            }
            append d [seq_bisect $tag $setup $xnom [expr {$lo * 1e-9}] [expr {$hi * 1e-9}] [fmt $tc] \
                [expr {$tcs - 0.01e-9}] $qedge $V [seq_node $qp] $seq_tmax $tnom $stop [seq_iters $range] $pred [expr {$k > 0}] $quiet]
            incr k
        }
        return [::hatsel::spice::done $d]
    }

    # ---- leakage with RESET_B = 0, RESET_B low pulse width --------------------
    # Leakage: RESET_B low throughout, the 4 (CLK, D) states in turn, each
    # read after seq_leak_wait (as the flop bench). Pulse width: Q = 1 written
    # by a preset edge (D = 1), CLK then low (c = 0) or left high (c = 1);
    # RESET_B low for x (50 % to 50 %). Pass: Q falls within 1.1 x the delay
    # of a 5 ns pulse and is still below 10 % of VDD at the stop time.
    proc rst_deck_misc {info cinfo net} {
        use seq_fast seq_dslew seq_thigh seq_leak_wait seq_leak_tmax seq_cload seq_mpw_range seq_tmax rguess
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set Vf [fmt $V]
        set Tf [seq_ramp $seq_fast]
        set out [seq_node $qp]
        set clk {0 0}
        set dw {0 0}
        lassign {1e-10 0 0 0 ""} t cv dv k meas
        foreach st [rst_leak_states] {
            lassign $st c dd
            if {$c != $cv} { lappend clk $t [expr {$cv * $V}] [expr {$t + $Tf}] [expr {$c * $V}]; set cv $c }
            if {$dd != $dv} { lappend dw $t [expr {$dv * $V}] [expr {$t + $Tf}] [expr {$dd * $V}]; set dv $dd }
            set t [expr {$t + $seq_leak_wait * 1e-9}]
            append meas "meas tran il_$k find i(vdd) at=[fmt $t]\nmeas tran ql_$k find v($out) at=[fmt $t]\necho L $k \$&il_$k \$&ql_$k\n"
            set t [expr {$t + 1e-9}]
            incr k
        }
        # leakage: the netlist as extracted (char::netlist)
        set d [deck_head [rst_free $info] $cinfo [plain $net]]
        append d "vclk [seq_node $ck] 0 [seq_pwl_src $clk]\nvd [seq_node $dp] 0 [seq_pwl_src $dw]\n"
        append d "vrb [seq_node [rst_pin $info]] 0 pwl(0 0 1 0)\ncl $out 0 [fmt [expr {$seq_cload * [dict get $info cscale] * 1e-12}]]\n"
        append d ".control\nset noaskquit\nset numdgt=10\n"
        append d "option method=gear\ntran 10p [fmt $t] 0 [fmt $seq_leak_tmax]\n${meas}destroy all\noption method=trap\n"
        set T [seq_ramp $seq_dslew]
        set tau [expr {$rguess * 1e3 * $seq_cload * 1e-12}]
        lassign [lmap x $seq_mpw_range {expr {$x * 1e-9}}] lo hi
        set lo [expr {max($lo, 1.01 * $T)}]
        set p0 0.1e-9
        set f0 [expr {$p0 + $Tf + $seq_thigh * 1e-9}]
        set tr [expr {$f0 + $Tf + 1e-9}]
        foreach c {0 1} {
            set clk [list 0 0 $p0 0 [expr {$p0 + $Tf}] $V]
            if {!$c} { lappend clk $f0 $V [expr {$f0 + $Tf}] 0 }
            set setup "alter @vd\[pwl\] = [seq_pwl [list 0 $V] 2]\nalter @vclk\[pwl\] = [seq_pwl $clk 6]\nlet ra = [fmt $tr] + @X@\nlet rb = ra + [fmt $T]\n"
            append setup "alter @vrb\[pwl\] = \[ 0 $Vf [fmt $tr] $Vf [fmt [expr {$tr + $T}]] 0 \$&ra 0 \$&rb $Vf \]"
            set tnom [expr {$tr + 2.0 * $hi + 4e-9 + 6 * $tau}]
            append d [seq_bisect rpw_$c $setup $hi $lo $hi [fmt [expr {$tr + $T / 2.0}]] [expr {$tr - 0.01e-9}] \
                fall $V $out $seq_tmax $tnom "" [seq_iters $seq_mpw_range]]
        }
        return [::hatsel::spice::done $d]
    }
    # (CLK, D) states of the leakage with RESET_B = 0 (Q = 0, Q_N = 1)
    proc rst_leak_states {} { return {{0 0} {0 1} {1 0} {1 1}} }

    # ---- jobs, results --------------------------------------------------------
    # The jobs added to a flop task (seq_jobs): {deck text {rst what index}}
    proc rst_jobs {info cinfo net} {
        use slews loads seq_cslews
        set cell [dict get $info name]
        set ds [dict get $info dscale]
        set jobs [seq_con_jobs $info $cinfo $net {recovery removal} rst_deck_con rst]
        set i 0
        foreach s $slews {
            set pts {}
            set j 0
            foreach l $loads { lappend pts [list ${i}_$j $s [expr {$l * $ds}]]; incr j }
            lappend jobs [list ${cell}_cqn$i.sp [seq_deck_cq [rst_qn $info] $cinfo $net $pts 1.0 1] [list rst cqn $i]]
            foreach o [list [dict get $info seq q] [dict get $info seq qn]] inv {0 1} tg {rq rqn} {
                lappend jobs [list ${cell}_$tg$i.sp [rst_deck_arc $info $cinfo $net $o $inv $pts 1.0] [list rst $tg $i]]
            }
            incr i
        }
        lappend jobs [list ${cell}_rmisc.sp [rst_deck_misc $info $cinfo $net] [list rst misc]]
        return $jobs
    }

    proc rst_collect {R meta log V what} {
        use seq_cslews rst_range seq_mpw_range
        lassign $meta - tg j
        switch -- $tg {
            cqn { dict for {tag v} [seq_parse_cq $log "$what cqn"] { dict set R cqnraw,$tag $v } }
            rq - rqn {
                foreach l [::hatsel::spice::lines $log R "$what $tg"] {
                    dict set R $tg,[lindex $l 0] [lmap x [lrange $l 1 end] {num $x "$what $tg [lindex $l 0]"}]
                }
            }
            recovery - removal {
                dict for {tag v} [seq_parse_bisect $log "$what $tg" [seq_con_ranges $j [dict get $rst_range $tg]]] { dict set R con,${tg}_rise,$tag [lindex $v 1] }
            }
            misc {
                dict set R rleak [seq_parse_leak $log $V "$what rmisc"]
                foreach l [::hatsel::spice::lines $log B "$what rmisc"] {
                    lassign $l tag nom val nomok
                    if {$nomok ne "1"} { fail "$what $tag: no clean reset in the nominal run" }
                    set v [expr {[num $val "$what $tag"] * 1e9}]
                    if {$v > [lindex $seq_mpw_range 1] - 0.01} { fail "$what $tag: RESET_B pulse width at the bracket end" }
                    dict set R $tag $v
                }
            }
        }
        return $R
    }

    # One RESET_B arc point (list from rst_deck_arc) -> dict delay tran e1
    # (energy of the resetting edge less the load's) e2 e3 (pin energies of
    # the release and of an assertion that moves nothing) c2 c3 (pin charge
    # / VDD), or "" if OUT did not settle
    proc rst_point {r V load inv what} {
        use settle_tol
        # a crossing not found leaves its value out of the line
        if {[llength $r] != 17} { return "" }
        lassign $r T W o50 o20 o80 ve1 ve3 vs1
        set target [expr {$inv ? $V : 0.0}]
        foreach x [list $o50 $o20 $o80] { if {![string is double -strict $x]} { return "" } }
        if {abs($ve1 - $target) > $settle_tol * $V || abs($ve3 - $target) > $settle_tol * $V} { return "" }
        set p [dict create delay [expr {($o50 - $T / 2.0) * 1e9}] tran [expr {abs($o80 - $o20) * 1e9}]]
        foreach {qdd qss qin} [lrange $r 8 end] k {1 2 3} {
            dict set p e$k [expr {$V * (-$qdd + $qss) / 2.0 * 1e12}]
            dict set p c$k [expr {abs($qin) * 1e12 / $V}]
        }
        dict set p e1 [expr {[dict get $p e1] - [load_energy $load $V [dict create vs_1 $vs1 ve_1 $ve1] 1]}]
        return $p
    }

    # Reduced tables of the reset benches into RED (seq_reduce). Energy split
    # (a tool adds the arcs of both outputs of one edge): Q carries the
    # edge's internal energy, less the CLK (RESET_B) pin's own; Q_N carries
    # what its load adds over Q's arc at the smallest load.
    proc rst_reduce {R info V red} {
        use slews loads seq_cslews
        set ds [dict get $info dscale]
        set cell [dict get $info name]
        set np [llength $slews]
        # a clock-to-Q point of Q left unsettled: seq_finish re-runs it first
        for {set i 0} {$i < $np} {incr i} { if {![dict exists $red pt,${i}_0]} { return $red } }
        for {set i 0} {$i < $np} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set load [expr {[lindex $loads $j] * $ds}]
                set p [seq_reduce_cq [dict get $R cqnraw,${i}_$j] $V $load 1]
                if {![dict get $p settled]} { fail "$cell: Q_N does not settle at clock-to-Q point ${i}_$j" }
                foreach e {rise fall} o {fall rise} {
                    dict set p $e energy [expr {[dict get $p $e etot] - [dict get $red pt,${i}_0 $o etot]}]
                }
                dict set red qn,${i}_$j $p
                foreach tg {rq rqn} inv {0 1} {
                    set r [rst_point [dict get $R $tg,${i}_$j] $V $load $inv "$cell $tg"]
                    if {$r eq ""} { fail "$cell: [lindex {Q Q_N} $inv] does not settle after RESET_B at point ${i}_$j" }
                    dict set red $tg,${i}_$j $r
                }
                set q0 [dict get $red rq,${i}_0]
                dict set red rq,${i}_$j energy [expr {[dict get $red rq,${i}_$j e1] - [dict get $q0 e3]}]
                dict set red rqn,${i}_$j energy [expr {[dict get $red rqn,${i}_$j e1] - [dict get $q0 e1]}]
            }
            dict set red rb,$i [dict create rise [dict get $q0 e2] fall [dict get $q0 e3] cin_rise [dict get $q0 c2] cin_fall [dict get $q0 c3]]
        }
        foreach kind {recovery removal} {
            for {set i 0} {$i < [llength $seq_cslews]} {incr i} {
                for {set j 0} {$j < [llength $seq_cslews]} {incr j} {
                    dict set red con,${kind}_rise,${i}_$j [dict get $R con,${kind}_rise,${i}_$j]
                }
            }
        }
        foreach x [dict get $R rleak] st [rst_leak_states] {
            if {[lindex $x 1] > 0.1 * $V} { fail "$cell: leakage state RESET_B = 0, (CLK D) = $st: Q is [lindex $x 1] V" }
        }
        dict set red rleak [dict get $R rleak]
        dict set red mpw_rb [expr {max([dict get $R rpw_0], [dict get $R rpw_1])}]
        return $red
    }

    # ---- Liberty ----------------------------------------------------------------
    proc rst_rows {red key edge field} {
        use slews loads
        return [lmap i [lsearch -all $slews *] {lmap j [lsearch -all $loads *] {dict get $red $key,${i}_$j $edge $field}}]
    }
    # Output pin P: the CLK rising_edge arc (tables KEY) and the RESET_B clear
    # arc (tables RKEY, edge REDGE, SENSE)
    proc rst_pin_out {red p fn ck rb key rkey redge sense ds} {
        use slews loads
        set n [llength $slews]x[llength $loads]
        set ls [lmap l $loads {expr {$l * $ds}}]
        set s "    pin ($p) \{\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append s "      function : \"$fn\";\n      max_capacitance : [f6 [lindex $ls end]];\n"
        append s "      timing () \{\n        related_pin : \"$ck\";\n        timing_sense : non_unate;\n        timing_type : rising_edge;\n"
        foreach {nm edge field} {cell_rise rise delay rise_transition rise tran cell_fall fall delay fall_transition fall tran} {
            append s [seq_table2 $nm delay_$n $slews $ls [rst_rows $red $key $edge $field] "        " f5 f5 f6]
        }
        append s "      \}\n      timing () \{\n        related_pin : \"$rb\";\n        timing_sense : $sense;\n        timing_type : clear;\n"
        set rr [dict create]
        dict for {k v} $red { if {[string match $rkey,* $k]} { dict set rr $k [dict create $redge $v] } }
        foreach {nm field} [list cell_$redge delay ${redge}_transition tran] {
            append s [seq_table2 $nm delay_$n $slews $ls [rst_rows $rr $rkey $redge $field] "        " f5 f5 f6]
        }
        append s "      \}\n      internal_power () \{\n        related_pin : \"$ck\";\n"
        foreach {nm edge} {rise_power rise fall_power fall} {
            append s [seq_table2 $nm power_$n $slews $ls [rst_rows $red $key $edge energy] "        " f5 f5 f6]
        }
        append s "      \}\n      internal_power () \{\n        related_pin : \"$rb\";\n"
        append s [seq_table2 ${redge}_power power_$n $slews $ls [rst_rows $rr $rkey $redge energy] "        " f5 f5 f6]
        return "$s      \}\n    \}\n"
    }

    proc rst_cell_text {res info cell ds} {
        use cap_point seq_cslews
        set red [dict get $res seqred]
        lassign [seq_pins $info] ck dp qp
        set qn [dict get $info seq qn]
        set rb [rst_pin $info]
        set ci [lindex $cap_point 0]
        # leakage: the flop bench's 8 states (RESET_B = 1), then RESET_B = 0
        set sts {}
        foreach x [seq_leak_states $info] {
            lassign $x c d q
            lappend sts [dict create $ck $c $dp $d $rb 1 $qp $q $qn [expr {!$q}]]
        }
        foreach x [rst_leak_states] {
            lassign $x c d
            lappend sts [dict create $ck $c $dp $d $rb 0 $qp 0 $qn 1]
        }
        set leak [lmap x [concat [dict get $red leak] [dict get $red rleak]] {lindex $x 0}]
        set s "  cell ($cell) \{\n    area : [f6 [dict get $info area]];\n[leak_text $leak {} $sts][pg_text]"
        append s "    ff (IQ, IQN) \{\n      next_state : \"$dp\";\n      clocked_on : \"$ck\";\n      clear : \"[dict get $info seq clear]\";\n    \}\n"
        append s "[latch_pin_in $dp [dict get $red d,$ci] {}][latch_con $red $ck rising][latch_pin_power $red d {}]    \}\n"
        append s "[latch_pin_in $ck [dict get $red clk,$ci] {{clock : true}}]"
        append s "      min_pulse_width_high : [f5 [dict get $red mpw_high]];\n      min_pulse_width_low : [f5 [dict get $red mpw_low]];\n"
        append s "[latch_pin_power $red clk {}]    \}\n"
        append s "[latch_pin_in $rb [dict get $red rb,$ci] {}]      min_pulse_width_low : [f5 [dict get $red mpw_rb]];\n"
        set nc [llength $seq_cslews]
        foreach kind {recovery removal} {
            append s "      timing () \{\n        related_pin : \"$ck\";\n        timing_type : ${kind}_rising;\n"
            set rows [lmap i [lsearch -all $seq_cslews *] {lmap j [lsearch -all $seq_cslews *] {dict get $red con,${kind}_rise,${i}_$j}}]
            append s "[seq_table2 rise_constraint constraint_${nc}x$nc $seq_cslews $seq_cslews $rows "        " f5]      \}\n"
        }
        append s "[latch_pin_power $red rb {}]    \}\n"
        append s [rst_pin_out $red $qp IQ $ck $rb pt rq fall positive_unate $ds]
        append s [rst_pin_out $red $qn IQN $ck $rb qn rqn rise negative_unate $ds]
        return "$s  \}\n"
    }
}
