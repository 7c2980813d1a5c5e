# HATSEL characterization of flip-flops, part 2: the setup/hold bisection
# benches, leakage and pulse widths. Sourced by tcl/char.tcl (see charseq.tcl).

namespace eval hatsel::char {
    # ---- bisection (in ngspice) ---------------------------------------------
    # A .control fragment: one nominal run at x = XNOM, then a search of x
    # over [LO, HI] (s). SETUP is control text run before each transient
    # with @X@ standing for the vector x (it alters the sources).
    # TC: control expression of the capture edge's 50 % time (may use x).
    # Pass: Q crosses 50 % in direction QEDGE after TD, tq - TC < (1 + p) x
    # nominal, and Q is within 10 % of its rail at the stop time. The nominal
    # run stops at TNOM; the search runs at STOP (control expression, may
    # use the vector nom) or, if STOP is empty, at TNOM.
    # The search finds the smallest passing point of the fixed grid
    # LO + k (HI - LO) / 2^ITERS (k = 1 .. 2^ITERS, HI taken as a pass, LO
    # as a fail): without PRED a plain bisection (ITERS runs); with PRED (a
    # control expression of the predicted x, from earlier points of the deck:
    # seq_pred_expr) a probe at the grid point nearest the prediction, then
    # steps away from it of seq_gallop grid points, doubling, until the
    # boundary is bracketed, then bisection. Either way the result is the
    # same grid point (pass/fail monotonic in x): the prediction only saves
    # runs. The result is kept as control variable v_TAG for later points.
    # QUIET (lo or hi; latch hold, clock-gate no-pulse checks): instead of
    # the push-out, a pass is Q staying within 10 % of that rail from TD to
    # the stop time (nominal written 0).
    # Line: B tag nominal result nominal-ok (s); result = the passing end.
    proc seq_bisect {tag setup xnom lo hi tc td qedge V out tmax tnom stop iters {pred ""} {reuse 0} {quiet ""}} {
        use seq_pushout seq_gallop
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
        # grid: x = LO + k * G, k = 0 (fail) .. N (pass)
        set N [expr {1 << $iters}]
        set G [fmt [expr {($hi - $lo) / double($N)}]]
        set L [fmt $lo]
        # one run at grid point $kx: control variable res = 1 on a pass
        set body "let x = $L + \$kx * $G\n"
        append body "$run\n"
        append body "tran [fmt $tmax] \$ts 0 [fmt $tmax]\n"
        append body "let tq = 0\nmeas tran tq when v($out)=$vh $qedge=1 td=[fmt $td]\n"
        append body "meas tran qe find v($out) at=\$tsm\n"
        if {$qm ne ""} { append body [string map {@TS@ \$tsm} $qm] }
        append body "let cq = tq - ($tc)\nlet ok = 0\n"
        append body "if $okb\n  let ok = 1\nend\n"
        append body "set res = \"\$&ok\"\ndestroy all\n"
        set probe "${body}if \$res = 1\n  set khi = \"\$kx\"\nelse\n  set klo = \"\$kx\"\nend\n"
        append s "set klo = \"0\"\nset khi = \"$N\"\n"
        if {$pred ne ""} {
            # probe at the predicted grid point, then gallop away from it
            append s "let kp = floor(($pred - $L) / $G + 0.5)\n"
            append s "if kp < 1\n  let kp = 1\nend\nif kp > [expr {$N - 1}]\n  let kp = [expr {$N - 1}]\nend\n"
            append s "set kx = \"\$&kp\"\ndestroy all\n$probe"
            append s "set dir = \"\$res\"\nset st = \"$seq_gallop\"\nset gal = \"1\"\n"
            append s "while \$gal = 1\n"
            append s "  if \$dir = 1\n    let kn = \$khi - \$st\n  else\n    let kn = \$klo + \$st\n  end\n"
            append s "  set gal = \"0\"\n"
            append s "  if kn > \$klo and kn < \$khi\n    set gal = \"1\"\n  end\n"
            append s "  set kx = \"\$&kn\"\n  let st2 = 2 * \$st\n  set st = \"\$&st2\"\n  destroy all\n"
            append s "  if \$gal = 1\n[seq_indent $probe 4]    if \$res <> \$dir\n      set gal = \"0\"\n    end\n  end\n"
            append s "end\n"
        }
        # bisection of (klo, khi) down to one grid step
        append s "let kd = \$khi - \$klo\nset kd = \"\$&kd\"\ndestroy all\n"
        append s "while \$kd > 1\n  let km = floor((\$klo + \$khi) / 2)\n  set kx = \"\$&km\"\n  destroy all\n"
        append s [seq_indent $probe 2]
        append s "  let kd = \$khi - \$klo\n  set kd = \"\$&kd\"\n  destroy all\nend\n"
        append s "let xr = $L + \$khi * $G\nset hi = \"\$&xr\"\nset v_$tag = \"\$hi\"\ndestroy all\n"
        append s "echo B $tag \$nom \$hi \$nomok\n"
        return $s
    }
    proc seq_indent {text n} {
        set p [string repeat " " $n]
        return "[join [lmap l [split [string trimright $text \n] \n] {string cat $p $l}] \n]\n"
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
        set ds [dict get $info cscale]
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

    # The PRED argument of seq_bisect for point TAG (i_j: D slew index i,
    # CLK slew index j of SL) from the points DONE earlier in the deck
    # (control variables v_i_j): the plane through (i-1,j), (i,j-1),
    # (i-1,j-1); else linear along the D slews, else along the CLK slews
    # (one earlier point: its value); "" (plain bisection) without any.
    proc seq_pred_expr {tag done sl} {
        use seq_gallop
        if {$seq_gallop <= 0 || ![llength $done] || ![regexp {^(\d+)_(\d+)$} $tag -> i j]} { return "" }
        set v [dict create]
        foreach t $done { dict set v $t "\$v_$t" }
        set at {apply {{v a b} { if {[dict exists $v ${a}_$b]} { return [dict get $v ${a}_$b] }; return "" }}}
        lassign [list [{*}$at $v [expr {$i - 1}] $j] [{*}$at $v $i [expr {$j - 1}]] [{*}$at $v [expr {$i - 1}] [expr {$j - 1}]]] u w c
        if {$u ne "" && $w ne "" && $c ne ""} { return "($u + $w - $c)" }
        # along the D slews (axis i), else the CLK slews (axis j)
        foreach k [list $i $j] p1 [list $u $w] p2 [list [{*}$at $v [expr {$i - 2}] $j] [{*}$at $v $i [expr {$j - 2}]]] {
            if {$p1 eq ""} { continue }
            if {$p2 eq ""} { return "($p1)" }
            set r [expr {([lindex $sl $k] - [lindex $sl $k-1]) / double([lindex $sl $k-1] - [lindex $sl $k-2])}]
            return "($p1 + [fmt $r] * ($p1 - $p2))"
        }
        return ""
    }

    # Deck: constraint KIND (setup_rise: D rises before the edge, Q rises;
    # setup_fall; hold_rise: D rises after the edge, the 0 before it is
    # captured, Q falls; hold_fall) at POINTS (list of {tag dslew cslew}).
    # x = setup (D 50 % before CLK 50 %) or hold (D 50 % after CLK 50 %).
    proc seq_deck_con {info cinfo net kind points} {
        use seq_cload seq_setup_range seq_hold_range seq_cslews
        lassign [seq_pins $info] ck dp qp
        set ds [dict get $info cscale]
        set d [deck_head $info $cinfo $net]
        append d "vclk [seq_node $ck] 0 pwl(0 0 1 0)\nvd [seq_node $dp] 0 pwl(0 0 1 0)\n"
        append d "cl [seq_node $qp] 0 [fmt [expr {$seq_cload * $ds * 1e-12}]]\n.control\nset noaskquit\nset numdgt=10\n"
        set range [expr {[string match setup* $kind] ? $seq_setup_range : $seq_hold_range}]
        # from the second point on, the search starts at the value predicted
        # from the earlier points (seq_pred_expr); the nominal run is shared
        # by the points of one CLK slew
        set done {}
        set pcs ""
        foreach pt $points {
            lassign $pt tag dsl csl
            set p [seq_con_point $info $cinfo $kind $dsl $csl]
            lassign [dict get $p range] lo hi
            append d [seq_bisect $tag [dict get $p setup] [dict get $p xnom] $lo $hi [dict get $p tcx] \
                [dict get $p td] [dict get $p qedge] [dict get $p V] [dict get $p out] \
                [dict get $p tmax] [dict get $p tnom] [dict get $p stop] [seq_iters $range] \
                [seq_pred_expr $tag $done $seq_cslews] [expr {$csl eq $pcs && [dict get $p reuse]}] [dict get $p quiet]]
            lappend done $tag
            set pcs $csl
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
        use seq_fast seq_dslew seq_thigh seq_tlow seq_leak_wait seq_leak_tmax seq_cload seq_mpw_range rguess loads
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        # load: seq_cload x drive; a Q that is the storage node itself
        # (registry q_storage) at the largest table load, where a short
        # pulse is least likely to finish writing it (the width must hold
        # at every load the Liberty allows)
        set ds [dict get $info cscale]
        set load [expr {$seq_cload * $ds}]
        if {[dict get $info q_storage]} {
            set ds [dict get $info dscale]
            set load [expr {[lindex $loads end] * $ds}]
        }
        # leakage: the netlist as extracted (char::netlist)
        set d [deck_head $info $cinfo [plain $net]]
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
