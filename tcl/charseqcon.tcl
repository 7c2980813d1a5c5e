# HATSEL characterization of flip-flops, part 2: the setup/hold bisection
# benches, leakage and pulse widths. Sourced by tcl/char.tcl (see charseq.tcl).

namespace eval hatsel::char {
    # ---- bisection (in ngspice) ---------------------------------------------
    # A .control fragment: one nominal run at x = XNOM, then bisection runs
    # of x over [LO, HI] (s). SETUP is control text run before each
    # transient with @X@ standing for the vector x (it alters the sources).
    # TC: control expression of the capture edge's 50 % time (may use x).
    # Pass: Q crosses 50 % in direction QEDGE after TD, tq - TC < (1 + p) x
    # nominal, and Q is within 10 % of its rail at the stop time. The nominal
    # run stops at TNOM; the bisection runs at STOP (control expression, may
    # use the vector nom) or, if STOP is empty, at TNOM. ITERS runs over the
    # full bracket; with PRED = {ratio halfwidth iters} the bracket is first
    # a window around the value predicted from the previous results of this
    # deck (control variables sq1, sq2: linear extrapolation by RATIO of the
    # last step), bisected ITERS times; a result at either window edge is
    # redone over the full bracket.
    # QUIET (lo or hi; latch hold, clock-gate no-pulse checks): instead of
    # the push-out, a pass is Q staying within 10 % of that rail from TD to
    # the stop time (nominal written 0).
    # Line: B tag nominal result nominal-ok (s); result = the passing end.
    proc seq_bisect {tag setup xnom lo hi tc td qedge V out tmax tnom stop iters {pred ""} {reuse 0} {quiet ""}} {
        use seq_pushout
        set vh [fmt [expr {$V * 0.5}]]
        set good [expr {$qedge eq "rise" ? "qe > [fmt [expr {0.9 * $V}]]" : "qe < [fmt [expr {0.1 * $V}]]"}]
        set run [string map {@X@ x} $setup]
        set qm ""
        set okn "tq > 0 and $good"
        set okb "tq > 0 and cq < [fmt [expr {1.0 + $seq_pushout}]] * \$nom and $good"
        if {$quiet ne ""} {
            set fn [expr {$quiet eq "lo" ? "max" : "min"}]
            set qm "meas tran qx $fn v($out) from=[fmt $td] to=@TS@\n"
            set okn "qx [expr {$quiet eq "lo" ? "< [fmt [expr {0.1 * $V}]]" : "> [fmt [expr {0.9 * $V}]]"}] and $good"
            set okb $okn
        }
        set s ""
        if {!$reuse} {
            # nominal run (REUSE: the previous point's nominal clock-to-Q,
            # control variables nom and nomok, is taken)
            append s "let x = [fmt $xnom]\n$run\n"
            append s "tran [fmt $tmax] [fmt $tnom] 0 [fmt $tmax]\n"
            append s "let tq = 0\nmeas tran tq when v($out)=$vh $qedge=1 td=[fmt $td]\n"
            append s "meas tran qe find v($out) at=[fmt [expr {$tnom * 0.999}]]\n"
            append s [string map [list @TS@ [fmt [expr {$tnom * 0.999}]]] $qm]
            append s "let nom = [expr {$quiet eq "" ? "abs(tq - ($tc))" : 0}]\nlet nomok = 0\n"
            append s "if $okn\n  let nomok = 1\nend\n"
            append s "set nom = \"\$&nom\"\nset nomok = \"\$&nomok\"\n"
        }
        if {$stop eq ""} { append s "let ts = [fmt $tnom]\n" } else { append s "let ts = $stop\n" }
        append s "let tsm = ts * 0.999\nset ts = \"\$&ts\"\nset tsm = \"\$&tsm\"\n"
        append s "destroy all\n"
        # one bisection step
        set body "  let x = (\$lo + \$hi) / 2\n  set mid = \"\$&x\"\n"
        append body "  [string map {\n \n\ \ } $run]\n"
        append body "  tran [fmt $tmax] \$ts 0 [fmt $tmax]\n"
        append body "  let tq = 0\n  meas tran tq when v($out)=$vh $qedge=1 td=[fmt $td]\n"
        append body "  meas tran qe find v($out) at=\$tsm\n"
        if {$qm ne ""} { append body "  [string map {@TS@ \$tsm} $qm]" }
        append body "  let cq = tq - ($tc)\n"
        append body "  let ok = 0\n"
        append body "  if $okb\n    let ok = 1\n  end\n"
        append body "  if ok = 1\n    set hi = \"\$mid\"\n  else\n    set lo = \"\$mid\"\n  end\n"
        append body "  destroy all\n"
        set full "set lo = \"[fmt $lo]\"\nset hi = \"[fmt $hi]\"\nrepeat $iters\n${body}end\n"
        if {$pred eq ""} {
            append s $full
        } else {
            lassign $pred ratio w n1
            append s "let pc = \$sq1 + [fmt $ratio] * (\$sq1 - \$sq2)\n"
            append s "let pl = pc - [fmt $w]\nlet ph = pc + [fmt $w]\n"
            append s "if pl < [fmt $lo]\n  let pl = [fmt $lo]\nend\nif ph > [fmt $hi]\n  let ph = [fmt $hi]\nend\n"
            append s "set lo = \"\$&pl\"\nset hi = \"\$&ph\"\nset lo1 = \"\$lo\"\nset hi1 = \"\$hi\"\n"
            append s "destroy all\nrepeat $n1\n${body}end\n"
            append s "let redo = 0\nif \$hi >= \$hi1\n  let redo = 1\nend\nif \$lo <= \$lo1\n  let redo = 1\nend\n"
            append s "if redo = 1\n  echo REDO $tag\n  destroy all\n[string map [list \n "\n  "] [string trimright $full \n]]\nend\n"
        }
        append s "set sq2 = \"\$sq1\"\nset sq1 = \"\$hi\"\n"
        append s "echo B $tag \$nom \$hi \$nomok\n"
        return $s
    }

    proc seq_iters {range} {
        use seq_tol
        lassign $range lo hi
        return [expr {int(ceil(log(($hi - $lo) / $seq_tol) / log(2)))}]
    }

    # ---- constraint bench ---------------------------------------------------
    # Timeline of one constraint point: dict with tc (CLK 50 %, s), tcs (its
    # ramp start), setup (control text altering vclk and vd for the vector
    # x, written @X@), xnom (x of the nominal run), tnom (stop time of the
    # nominal run), qedge, out (Q node), tmax, range {lo hi} (s).
    proc seq_con_point {info cinfo kind dsl csl} {
        use seq_cload rguess seq_fast seq_thigh seq_setup_range seq_tmax seq_hold_range
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set ds [dict get $info dscale]
        set load [expr {$seq_cload * $ds}]
        lassign [split $kind _] ty dir
        # value captured at the edge and Q's edge
        if {$ty eq "setup"} { set vcap [expr {$dir eq "rise"}] } else { set vcap [expr {$dir ne "rise"}] }
        set qedge [expr {$vcap ? "rise" : "fall"}]
        set v0 [expr {$vcap ? 0.0 : $V}]
        set v1 [expr {$vcap ? $V : 0.0}]
        set range [expr {$ty eq "setup" ? $seq_setup_range : $seq_hold_range}]
        lassign $range lo hi
        set Tf [seq_ramp $seq_fast]
        set tau [expr {$rguess * 1e3 * $load / $ds * 1e-12}]
        set Td [seq_ramp $dsl]
        set Tc [seq_ramp $csl]
        set p0 0.1e-9
        set f0 [expr {$p0 + $Tf + $seq_thigh * 1e-9}]
        # first D edge (nominal data) just after the preset fall
        set a [expr {$f0 + $Tf + 0.1e-9}]
        # low phase: the nominal setup exceeds the setup bracket by 1 ns; the
        # hold bracket's low end stays after the first D edge
        set sh [lindex $seq_setup_range 1]
        set Tlow [expr {max(($sh + 1.2) * 1e-9 + $Td / 2.0, 0.3e-9 + 1.5 * $Td - [lindex $seq_hold_range 0] * 1e-9)}]
        set tcs [expr {$f0 + $Tf + $Tlow}]
        set tc [expr {$tcs + $Tc / 2.0}]
        set clk [list 0 0 $p0 0 [expr {$p0 + $Tf}] $V $f0 $V [expr {$f0 + $Tf}] 0 $tcs 0 [expr {$tcs + $Tc}] $V]
        # a latch closes on GATE falling: its bench runs on the inverted clock
        set kd [dict get $info kind]
        if {$kd eq "latch"} { set clk [concat {*}[lmap {t v} $clk {list $t [expr {$V - $v}]}]] }
        set tnom [expr {$tcs + $Tc + 3e-9 + 6 * $tau}]
        set far [expr {$tnom + 5e-9}]
        set vf0 [fmt $v0]
        set vf1 [fmt $v1]
        if {$ty eq "setup"} {
            # D: v0 until (tc - x - Td/2), ramp to v1
            set dn "let ta = [fmt [expr {$tc - $Td / 2.0}]] - @X@\nlet tb = ta + [fmt $Td]\nalter @vd\[pwl\] = \[ 0 $vf0 \$&ta $vf0 \$&tb $vf1 [fmt $far] $vf1 [fmt [expr {$far + 1e-9}]] $vf1 [fmt [expr {$far + 2e-9}]] $vf1 \]"
            set xnom [expr {$tc - $a - $Td / 2.0}]
        } else {
            # D: v0 -> v1 at a; back to v0 at tc + x
            set dn "let ta = [fmt [expr {$tc - $Td / 2.0}]] + @X@\nlet tb = ta + [fmt $Td]\nalter @vd\[pwl\] = \[ 0 $vf0 [fmt $a] $vf0 [fmt [expr {$a + $Td}]] $vf1 \$&ta $vf1 \$&tb $vf0 [fmt $far] $vf0 \]"
            set xnom [expr {$far - $tc}]
        }
        lassign [seq_con_check $kd $ty $vcap $tc $tcs $a $hi] tcx td quiet stop
        # the nominal is shared along a deck's D slews unless it is D->Q
        set reuse [expr {$tcx eq [fmt $tc]}]
        return [dict create reuse $reuse tcx $tcx td $td quiet $quiet stop $stop tc $tc tcs $tcs setup "alter @vclk\[pwl\] = [seq_pwl $clk 8]\n$dn" \
            xnom $xnom tnom $tnom qedge $qedge out [seq_node $qp] tmax $seq_tmax \
            range [list [expr {$lo * 1e-9}] [expr {$hi * 1e-9}]] V $V load $load]
    }

    # The PRED argument of seq_bisect for the K-th point of a deck whose
    # points run along the slews SL (from the second point on, a window
    # around the value extrapolated from the previous points)
    proc seq_pred {k sl} {
        use seq_pred_w seq_tol
        set n1 [expr {int(ceil(log(2.0 * $seq_pred_w / $seq_tol) / log(2)))}]
        if {$k == 0} { return "" }
        set r 0.0
        if {$k >= 2} { set r [expr {([lindex $sl $k] - [lindex $sl $k-1]) / double([lindex $sl $k-1] - [lindex $sl $k-2])}] }
        return [list $r [expr {$seq_pred_w * 1e-9}] $n1]
    }

    # Deck: constraint KIND (setup_rise: D rises before the edge, Q rises;
    # setup_fall; hold_rise: D rises after the edge, the 0 before it is
    # captured, Q falls; hold_fall) at POINTS (list of {tag dslew cslew}).
    # x = setup (D 50 % before CLK 50 %) or hold (D 50 % after CLK 50 %).
    proc seq_deck_con {info cinfo net kind points} {
        use seq_cload seq_setup_range seq_hold_range seq_pred_w seq_tol
        lassign [seq_pins $info] ck dp qp
        set ds [dict get $info dscale]
        set d [deck_head $info $cinfo $net]
        append d "vclk [seq_node $ck] 0 pwl(0 0 1 0)\nvd [seq_node $dp] 0 pwl(0 0 1 0)\n"
        append d "cl [seq_node $qp] 0 [fmt [expr {$seq_cload * $ds * 1e-12}]]\n.control\nset noaskquit\nset numdgt=10\n"
        append d "set sq1 = \"0\"\nset sq2 = \"0\"\n"
        set range [expr {[string match setup* $kind] ? $seq_setup_range : $seq_hold_range}]
        # from the second point on, the bracket is a window around the value
        # extrapolated along the D slews (points in order of one slew axis)
        set k 0
        set sl {}
        foreach pt $points {
            lassign $pt tag dsl csl
            lappend sl $dsl
            set pred [seq_pred $k $sl]
            set p [seq_con_point $info $cinfo $kind $dsl $csl]
            lassign [dict get $p range] lo hi
            set tc [dict get $p tc]
            append d [seq_bisect $tag [dict get $p setup] [dict get $p xnom] $lo $hi [dict get $p tcx] \
                [dict get $p td] [dict get $p qedge] [dict get $p V] [dict get $p out] \
                [dict get $p tmax] [dict get $p tnom] [dict get $p stop] [seq_iters $range] $pred [expr {$k > 0 && [dict get $p reuse]}] [dict get $p quiet]]
            incr k
        }
        return [::hatsel::spice::done $d]
    }

    # -> dict tag -> {nominal_ns value_ns}; fails on a failed nominal run
    # or a result at either end of the bracket.
    proc seq_parse_bisect {log what ranges} {
        use seq_tol
        set res [dict create]
        foreach l [::hatsel::spice::lines $log B $what] {
            lassign $l tag nom val nomok
            if {![string is double -strict $nomok] || $nomok != 1} { fail "$what $tag: no clean capture in the nominal run" }
            set r [dict get $ranges $tag]
            lassign $r lo hi
            set v [expr {[num $val "$what $tag"] * 1e9}]
            if {$v > $hi - $seq_tol || $v < $lo + $seq_tol} {
                fail "$what $tag: result [format %.4f $v] ns at the end of the bracket $lo .. $hi ns (widen seq_*_range)"
            }
            dict set res $tag [list [expr {[num $nom "$what $tag nominal"] * 1e9}] $v]
        }
        return $res
    }

    # ---- leakage and pulse widths -----------------------------------------
    # Leakage: one transient through the 8 states (CLK, D, Q): Q written by an
    # edge, then CLK and D set; I(VDD) averaged at the end of each state.
    # Pulse width (high/low, Q rising/falling): bisection of the width.
    proc seq_deck_misc {info cinfo net} {
        use seq_fast seq_dslew seq_thigh seq_tlow seq_leak_wait seq_leak_tmax seq_cload seq_mpw_range rguess
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set ds [dict get $info dscale]
        set d [deck_head $info $cinfo $net]
        set Tf [seq_ramp $seq_fast]
        set out [seq_node $qp]
        # leakage timeline
        set clk [list 0 0]
        set dw [list 0 0]
        set t 0.1e-9
        set cv 0
        set dv 0
        set meas ""
        set k 0
        foreach st [seq_leak_states $info] {
            lassign $st c dd q
            # CLK low, D = q, capture
            if {$cv} { lappend clk $t $V [expr {$t + $Tf}] 0 }
            set t [expr {$t + $Tf + 0.1e-9}]
            if {$dv != $q} { lappend dw $t [expr {$dv * $V}] [expr {$t + $Tf}] [expr {$q * $V}] }
            set t [expr {$t + $seq_tlow * 1e-9}]
            lappend clk $t 0 [expr {$t + $Tf}] $V
            set t [expr {$t + $seq_thigh * 1e-9}]
            set cv 1
            if {!$c} { lappend clk $t $V [expr {$t + $Tf}] 0; set cv 0; set t [expr {$t + $Tf + 0.1e-9}] }
            if {$dd != $q} { lappend dw $t [expr {$q * $V}] [expr {$t + $Tf}] [expr {$dd * $V}] }
            set dv $dd
            set t [expr {$t + $seq_leak_wait * 1e-9}]
            append meas "meas tran il_$k find i(vdd) at=[fmt $t]\n"
            append meas "meas tran ql_$k find v($out) at=[fmt $t]\n"
            append meas "echo L $k \$&il_$k \$&ql_$k\n"
            incr k
            # the next state's edges start 1 ns after the reading
            set t [expr {$t + 1e-9}]
        }
        append d "vclk [seq_node $ck] 0 [seq_pwl_src $clk]\nvd [seq_node $dp] 0 [seq_pwl_src $dw]\n"
        set load [expr {$seq_cload * $ds}]
        append d "cl $out 0 [fmt [expr {$load * 1e-12}]]\n.control\nset noaskquit\nset numdgt=10\n"
        append d "option method=gear\ntran 10p [fmt [expr {$t + 1e-9}]] 0 [fmt $seq_leak_tmax]\n$meas\ndestroy all\noption method=trap\n"
        # pulse widths: CLK ramps of seq_dslew, D settled long before; x =
        # width (s, 50 % to 50 %), from just above the ramp time to the
        # bracket's high end
        set T [seq_ramp $seq_dslew]
        set tau [expr {$rguess * 1e3 * $load / $ds * 1e-12}]
        use seq_tmax
        set tmax $seq_tmax
        set iters [seq_iters $seq_mpw_range]
        set lo [expr {max([lindex $seq_mpw_range 0] * 1e-9, 1.01 * $T)}]
        set hi [expr {[lindex $seq_mpw_range 1] * 1e-9}]
        set p0 0.1e-9
        set Vf [fmt $V]
        foreach kind [seq_mpw_kinds $info] {
            foreach vcap {1 0} {
                set qedge [expr {$vcap ? "rise" : "fall"}]
                set v0 [fmt [expr {$vcap ? 0.0 : $V}]]
                set v1 [fmt [expr {$vcap ? $V : 0.0}]]
                set f0 [expr {$p0 + $Tf + $seq_thigh * 1e-9}]
                if {$kind eq "high"} {
                    # preset pulse, D settles while CLK is low, CLK rises at
                    # tcs (50 % at tc) and falls x later
                    set a [expr {$f0 + $Tf + 0.1e-9}]
                    set tcs [expr {$f0 + $Tf + $seq_tlow * 1e-9}]
                    set tc [fmt [expr {$tcs + $T / 2.0}]]
                    set td [expr {$tcs - 0.01e-9}]
                    set setup "alter @vd\[pwl\] = \[ 0 $v0 [fmt $a] $v0 [fmt [expr {$a + $Tf}]] $v1 \]\n"
                    append setup "let fa = [fmt $tcs] + @X@\nlet fb = fa + [fmt $T]\n"
                    append setup "alter @vclk\[pwl\] = \[ 0 0 [fmt $p0] 0 [fmt [expr {$p0 + $Tf}]] $Vf [fmt $f0] $Vf [fmt [expr {$f0 + $Tf}]] 0 [fmt $tcs] 0 [fmt [expr {$tcs + $T}]] $Vf \$&fa $Vf \$&fb 0 \]"
                    set tnom [expr {$tcs + 2.0 * $hi + 4e-9 + 6 * $tau}]
                } else {
                    # preset edge left high; D changes while CLK is high; CLK
                    # falls (ramp start tfs) and rises again x later (50 % to 50 %)
                    set a [expr {$p0 + $Tf + 0.1e-9 + $seq_thigh * 1e-9}]
                    set tfs [expr {$a + $seq_thigh * 1e-9}]
                    set tc "[fmt [expr {$tfs + $T / 2.0}]] + x"
                    set td $tfs
                    set setup "alter @vd\[pwl\] = \[ 0 $v0 [fmt $a] $v0 [fmt [expr {$a + $Tf}]] $v1 \]\n"
                    append setup "let ra = [fmt $tfs] + @X@\nlet rb = ra + [fmt $T]\n"
                    append setup "alter @vclk\[pwl\] = \[ 0 0 [fmt $p0] 0 [fmt [expr {$p0 + $Tf}]] $Vf [fmt $tfs] $Vf [fmt [expr {$tfs + $T}]] 0 \$&ra 0 \$&rb $Vf [fmt [expr {$tfs + 20e-9}]] $Vf \]"
                    set tnom [expr {$tfs + max(2.0 * $hi, $seq_tlow * 1e-9) + 4e-9 + 6 * $tau}]
                }
                append d [seq_bisect pw_${kind}_$vcap $setup [expr {$kind eq "low" ? $seq_tlow * 1e-9 : 2.0 * $hi}] $lo $hi $tc $td $qedge $V $out $tmax $tnom "" $iters]
            }
        }
        return [::hatsel::spice::done $d]
    }

    proc seq_parse_leak {log V what} {
        set out {}
        foreach l [::hatsel::spice::lines $log L $what] {
            lassign $l k i q
            lappend out [list [expr {-[num $i "$what leak $k"] * $V * 1e9}] [num $q "$what Q $k"]]
        }
        return $out
    }

}
