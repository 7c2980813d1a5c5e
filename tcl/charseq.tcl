# HATSEL characterization of sequential cells (positive-edge D flip-flops:
# registry entries with a `seq` {clocked_on CLK next_state D q Q}). Sourced
# by tcl/char.tcl; uses its netlists, deck head, ngspice pool and formats.
#
# Benches (one ngspice process each, see docs/char.md "Sequential cells"):
#   cq      one per CLK slew: clock-to-Q rise/fall over the loads (alter loop)
#   pins    CLK and D pin energy and capacitance over the slews
#   misc    leakage per state (CLK, D, Q) and minimum pulse widths
#   con     one per constraint kind and CLK slew: setup/hold over the D slews,
#           each point a bisection inside ngspice (alter + tran in a loop)
# Criterion for setup, hold and pulse width: the capture still gives the
# right Q with clock-to-Q at most (1 + seq_pushout) x its nominal value
# (nominal: data settled long before and held long after the edge).

namespace eval hatsel::char {
    # constraint tables: index_1 = D (constrained pin) slew, index_2 = CLK
    # (related pin) slew, ns
    variable seq_cslews {0.02 0.15 0.6 2.5}
    # D slew of the clock-to-Q bench; slew of the pulse-width bench (ns)
    variable seq_dslew 0.06
    # load of the constraint and pulse-width benches (pF x drive)
    variable seq_cload 0.01
    # push-out criterion: clock-to-Q at most 1.1 x nominal
    variable seq_pushout 0.10
    # ramp (ns, 20-80 %) of the auxiliary clock edges (presetting Q)
    variable seq_fast 0.02
    # high phase (ns) after the preset edge
    variable seq_thigh 2.0
    # bisection brackets (ns) and resolution (ns). Hold from -7 ns: at
    # ss_3p00V_m40C hs33_lrff19's master (a pMOS-only pass against a keeper)
    # needs 4.2-5.4 ns to take a 0 (setup_fall), so with a 2.5 ns CLK slew a
    # D falling 5 ns before the edge is still captured as 1 (hold_fall below
    # the old -5 ns end)
    variable seq_setup_range {-1.5 6.0}
    variable seq_hold_range {-7.0 2.5}
    variable seq_mpw_range {0.0 5.0}
    variable seq_tol 0.002
    # first step (grid points of the bisection, about 15 ps) of the search
    # around a predicted value (seq_bisect); chosen on the committed tables:
    # 8 costs fewest runs against 4 and 16; 0: a plain bisection at every
    # point (tests/test_search.tcl compares the two)
    variable seq_gallop 8
    # largest time step of the bisection benches (s): against 25 ps, setup
    # and hold moved by at most 2 ps (hs33_tgff24, hs33_dff17 tt)
    variable seq_tmax 100e-12
    # settling allowance for clock-to-Q (s) added to the window
    variable seq_add 2.0e-9
    # the pin bench's allowance (s): each energy window, and the quiet time
    # before each measured edge, is the ramp plus this. With 2 ns (seq_add)
    # an internal node of hs33_lrff19 was still moving when its D window
    # closed at ss (D pin energy 0.251 pJ for 0.428 once settled after
    # 10 ns) and its CLK fall came 2.1 ns after the CLK rise
    # (tests/test_power.tcl). The pin's capacitance stays the charge of the
    # ramp and seq_add after it, what loads the driver's edge: a pin that
    # feeds a pass device (hs33_lrff19's D) goes on drawing charge for ns
    # (at ss 0.035 pF within 2 ns, 0.052 pF within 10 ns), which is energy,
    # not load (docs/char.md)
    variable seq_pin_add 10.0e-9
    # low phase before a capture edge in the table benches (ns): longer than
    # any setup time (checked against the constraint tables)
    variable seq_tlow 7.5
    # leakage: each state is held for seq_leak_wait (ns) before I(VDD) is
    # read (Gear integration, steps up to seq_leak_tmax s). A node left
    # floating in a state (hs33_dff17, CLK=0 with D != Q: node k) settles
    # over milliseconds: after 40 ns its charging current was 2.4 nA, after
    # 1 us 75 pA, after 1 ms and 10 ms 0.6 / 0.5 pA; a fully static cell
    # (hs33_tgff24) reads the same after 40 ns and 10 ms.
    variable seq_leak_wait 1e7
    variable seq_leak_tmax 1e-4

    # ---- helpers ----------------------------------------------------------
    proc seq_pins {info} {
        set s [dict get $info seq]
        return [list [dict get $s clocked_on] [dict get $s next_state] [dict get $s q]]
    }
    proc seq_node {p} { return [::hatsel::spice::node $p] }

    # Ramp slew (20-80 %, ns) -> full 0-100 % ramp time (s), rounded to 1 fs
    proc seq_ramp {slew} { return [expr {round($slew / 0.6 * 1e6) * 1e-15}] }

    # PWL vector text from a list of {t v} pairs, padded to N points with
    # later times holding the last value (alter keeps the vector length).
    proc seq_pwl {pts n} {
        set l [llength $pts]
        if {$l / 2 > $n} { fail "seq_pwl: [expr {$l / 2}] points, room for $n" }
        set t [lindex $pts end-1]
        set v [lindex $pts end]
        while {[llength $pts] / 2 < $n} {
            set t [expr {$t + 1e-9}]
            lappend pts $t $v
        }
        return "\[ [join [lmap x $pts {fmt $x}] { }] \]"
    }
    proc seq_pwl_src {pts} {
        return "pwl([join [lmap x $pts {fmt $x}] { }])"
    }

    # A table point's input ramp T (s), guessed load time constant tau (s)
    # and settling window W (s, scaled by WF): {T tau W}
    proc seq_window {slew load ds wf} {
        use rguess settle_tau seq_add
        set T [seq_ramp $slew]
        set tau [expr {$rguess * 1e3 * $load / $ds * 1e-12}]
        return [list $T $tau [expr {round(($T + $settle_tau * $tau + $seq_add) * $wf * 1e15) * 1e-15}]]
    }


    # ---- clock-to-Q bench -------------------------------------------------
    # POINTS: list of {tag clk_slew_ns load_pF}. Per point one transient:
    # preset edge (fast, D=0: Q=0), D rises, capture edge k=1 (CLK slew of the
    # point: Q rises), D falls, capture edge k=2 (Q falls). Window k runs from
    # the start of the capture ramp for W. Lines: Q tag s1 s2 T W values.
    # INV (an inverting output, Q_N as the seq's q): it falls, then rises.
    proc seq_deck_cq {info cinfo net points wf {inv 0}} {
        use rguess settle_tau seq_add seq_fast seq_dslew seq_tlow
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set ds [dict get $info dscale]
        set d [deck_head $info $cinfo $net [step_opts]]
        append d "vclk [seq_node $ck] 0 pwl(0 0 1 0)\nvd [seq_node $dp] 0 pwl(0 0 1 0)\n"
        set out [seq_node $qp]
        append d "cl $out 0 1f\n.control\nset noaskquit\nset numdgt=10\n"
        set Tf [seq_ramp $seq_fast]
        set Td [seq_ramp $seq_dslew]
        set tl [expr {$seq_tlow * 1e-9}]
        set vh [fmt [expr {$V * 0.5}]]
        set v2 [fmt [expr {$V * 0.2}]]
        set v8 [fmt [expr {$V * 0.8}]]
        foreach pt $points {
            lassign $pt tag slew load
            lassign [seq_window $slew $load $ds $wf] T tau W
            set p0 0.1e-9
            set f0 [expr {$p0 + $Tf + $W}]
            set tA [expr {$f0 + $Tf + $tl}]
            set f1 [expr {$tA + $W}]
            set tB [expr {$f1 + $Tf + $tl}]
            set tend [expr {$tB + $W}]
            set clk [list 0 0 $p0 0 [expr {$p0 + $Tf}] $V $f0 $V [expr {$f0 + $Tf}] 0 \
                $tA 0 [expr {$tA + $T}] $V $f1 $V [expr {$f1 + $Tf}] 0 $tB 0 [expr {$tB + $T}] $V]
            set d1 [expr {$f0 + $Tf + 0.1e-9}]
            set d2 [expr {$f1 + $Tf + 0.1e-9}]
            set dw [list 0 0 $d1 0 [expr {$d1 + $Td}] $V $d2 $V [expr {$d2 + $Td}] 0]
            set tmax [tstep $tau $T]
            append d "alter @vclk\[pwl\] = [seq_pwl $clk 12]\n"
            append d "alter @vd\[pwl\] = [seq_pwl $dw 6]\n"
            append d "alter cl = [fmt [expr {$load * 1e-12}]]\n"
            append d "tran [fmt $tmax] [fmt [expr {$tend * 1.001}]] 0 [fmt $tmax]\n"
            set k 0
            foreach {s edge} [list $tA [lindex {rise fall} $inv] $tB [lindex {fall rise} $inv]] {
                incr k
                set e [expr {$s + $W}]
                foreach {nm lv} [list o50 $vh o20 $v2 o80 $v8] {
                    append d "meas tran ${nm}_$k when v($out)=$lv $edge=1 td=[fmt $s]\n"
                    append d "let ${nm}_$k = ${nm}_$k - [fmt $s]\n"
                }
                append d [meas_charge $k $s $e]
                append d "meas tran ve_$k find v($out) at=[fmt $e]\n"
                append d "meas tran vs_$k find v($out) at=[fmt $s]\n"
            }
            set vals {}
            foreach k {1 2} { foreach nm {o50 o20 o80 qdd qss ve vs} { lappend vals "\$&${nm}_$k" } }
            append d "echo Q $tag [fmt $T] [fmt $W] [join $vals { }]\n"
            append d "destroy all\n"
        }
        return [::hatsel::spice::done $d]
    }

    proc seq_parse_cq {log what} {
        set res [dict create]
        foreach l [::hatsel::spice::lines $log Q $what] {
            set tag [lindex $l 0]
            set r [dict create T [lindex $l 1] W [lindex $l 2]]
            set vals [lrange $l 3 end]
            set i 0
            foreach k {1 2} {
                foreach nm {o50 o20 o80 qdd qss ve vs} {
                    set v [lindex $vals $i]
                    dict set r ${nm}_$k [expr {[string is double -strict $v] ? $v : ""}]
                    incr i
                }
            }
            dict set res $tag $r
        }
        return $res
    }

    # -> dict rise/fall {delay tran etot} settled
    proc seq_reduce_cq {r V load {inv 0}} {
        use settle_tol
        set out [dict create settled 1]
        foreach k {1 2} oedge [lindex {{rise fall} {fall rise}} $inv] {
            foreach nm {o50 o20 o80 qdd qss ve vs} {
                if {[dict get $r ${nm}_$k] eq ""} { return [dict create settled 0] }
            }
            set T [dict get $r T]
            set delay [expr {([dict get $r o50_$k] - $T / 2.0) * 1e9}]
            set tran [expr {abs([dict get $r o80_$k] - [dict get $r o20_$k]) * 1e9}]
            set qdd [expr {-[dict get $r qdd_$k]}]
            set qss [dict get $r qss_$k]
            # total energy of the edge (pJ) less the load's C V^2 / 2; the
            # clock pin's own energy is taken off later (seq_reduce)
            set e [expr {$V * ($qdd + $qss) / 2.0 * 1e12 - [load_energy $load $V $r $k]}]
            set target [expr {$oedge eq "rise" ? $V : 0.0}]
            if {abs([dict get $r ve_$k] - $target) > $settle_tol * $V} { dict set out settled 0 }
            dict set out $oedge [dict create delay $delay tran $tran etot $e]
        }
        return $out
    }

    # ---- pin bench: CLK and D energy and capacitance ------------------------
    # CLK point (tag c<i>): preset Q=0 (D=0), windows 1 CLK fall, 2 CLK rise
    # (state D=Q=0), then D=1 captured, windows 3 CLK fall, 4 CLK rise (state
    # D=Q=1); Q does not move in any window. D point (tag d<i>): windows 1 D
    # rise, 2 D fall with Q=0, 3 D fall, 4 D rise with Q=1 (CLK low). Lines:
    # P tag T W qdd qss qin (x4).
    proc seq_deck_pins {info cinfo net} {
        use slews loads rguess settle_tau seq_pin_add seq_add seq_fast seq_tlow
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set ds [dict get $info dscale]
        set load [expr {[lindex $loads 0] * $ds}]
        set tau [expr {$rguess * 1e3 * $load / $ds * 1e-12}]
        set d [deck_head $info $cinfo $net [step_opts]]
        append d "vclk [seq_node $ck] 0 pwl(0 0 1 0)\nvd [seq_node $dp] 0 pwl(0 0 1 0)\n"
        append d "cl [seq_node $qp] 0 [fmt [expr {$load * 1e-12}]]\n.control\nset noaskquit\nset numdgt=10\n"
        set Tf [seq_ramp $seq_fast]
        set tl [expr {$seq_tlow * 1e-9}]
        set i 0
        foreach slew $slews {
            set T [seq_ramp $slew]
            set W [expr {round(($T + $settle_tau * $tau + $seq_pin_add) * 1e15) * 1e-15}]
            set tmax [tstep $tau $T]
            # CLK point
            set p0 0.1e-9
            set w1 [expr {$p0 + $Tf + $W}]
            set w2 [expr {$w1 + $W}]
            set f2 [expr {$w2 + $W}]
            set dd [expr {$f2 + $Tf + 0.1e-9}]
            set c3 [expr {$f2 + $Tf + $tl}]
            set w3 [expr {$c3 + $Tf + $W}]
            set w4 [expr {$w3 + $W}]
            set tend [expr {$w4 + $W}]
            set clk [list 0 0 $p0 0 [expr {$p0 + $Tf}] $V $w1 $V [expr {$w1 + $T}] 0 $w2 0 [expr {$w2 + $T}] $V \
                $f2 $V [expr {$f2 + $Tf}] 0 $c3 0 [expr {$c3 + $Tf}] $V $w3 $V [expr {$w3 + $T}] 0 $w4 0 [expr {$w4 + $T}] $V]
            set dw [list 0 0 $dd 0 [expr {$dd + $Tf}] $V]
            append d "alter @vclk\[pwl\] = [seq_pwl $clk 16]\n"
            append d "alter @vd\[pwl\] = [seq_pwl $dw 6]\n"
            append d "tran [fmt $tmax] [fmt [expr {$tend * 1.001}]] 0 [fmt $tmax]\n"
            set vals {}
            set k 0
            foreach s [list $w1 $w2 $w3 $w4] {
                incr k
                append d [pin_charges $k $s $W $T vclk]
                lappend vals "\$&qdd_$k" "\$&qss_$k" "\$&qin_$k"
            }
            append d "echo P c$i [fmt $T] [fmt $W] [join $vals { }]\ndestroy all\n"
            # D point: preset edge (Q=0), CLK back low, windows 1 D rise,
            # 2 D fall; D rises again, a CLK pulse captures Q=1, windows 3 D
            # fall, 4 D rise (the charge may differ with the stored state)
            set f0 [expr {$p0 + $Tf + $W}]
            set w1 [expr {$f0 + $Tf + $tl}]
            set w2 [expr {$w1 + $W}]
            set d1 [expr {$w2 + $W}]
            set c1 [expr {$d1 + $Tf + $tl}]
            set f1 [expr {$c1 + $Tf + $W}]
            set w3 [expr {$f1 + $Tf + $tl}]
            set w4 [expr {$w3 + $W}]
            set tend [expr {$w4 + $W}]
            set clk [list 0 0 $p0 0 [expr {$p0 + $Tf}] $V $f0 $V [expr {$f0 + $Tf}] 0 \
                $c1 0 [expr {$c1 + $Tf}] $V $f1 $V [expr {$f1 + $Tf}] 0]
            set dw [list 0 0 $w1 0 [expr {$w1 + $T}] $V $w2 $V [expr {$w2 + $T}] 0 $d1 0 [expr {$d1 + $Tf}] $V \
                $w3 $V [expr {$w3 + $T}] 0 $w4 0 [expr {$w4 + $T}] $V]
            append d "alter @vclk\[pwl\] = [seq_pwl $clk 16]\n"
            append d "alter @vd\[pwl\] = [seq_pwl $dw 16]\n"
            append d "tran [fmt $tmax] [fmt [expr {$tend * 1.001}]] 0 [fmt $tmax]\n"
            set vals {}
            set k 0
            foreach s [list $w1 $w2 $w3 $w4] {
                incr k
                append d [pin_charges $k $s $W $T vd]
                lappend vals "\$&qdd_$k" "\$&qss_$k" "\$&qin_$k"
            }
            append d "echo P d$i [fmt $T] [fmt $W] [join $vals { }]\ndestroy all\n"
            incr i
        }
        return [::hatsel::spice::done $d]
    }

    # A pin window from S (s) with ramp T: the supply charges over W (the
    # energy), the pin source SRC's charge over the ramp and seq_add (the
    # capacitance; seq_pin_add above)
    proc pin_charges {k s W T src} {
        use seq_add
        set m [meas_charge $k $s [expr {$s + $W}]]
        append m "meas tran qin_$k integ i($src) from=[fmt $s] to=[fmt [expr {$s + $T + $seq_add}]]\n"
        return $m
    }

    # -> dict c<i>/d<i> -> list of {energy_pJ cin_pF} per window
    proc seq_parse_pins {log V what} {
        set res [dict create]
        foreach l [::hatsel::spice::lines $log P $what] {
            set tag [lindex $l 0]
            set w {}
            foreach {qdd qss qin} [lrange $l 3 end] {
                set qdd [expr {-[num $qdd "$what $tag qdd"]}]
                set qss [num $qss "$what $tag qss"]
                set qin [num $qin "$what $tag qin"]
                lappend w [list [expr {$V * ($qdd + $qss) / 2.0 * 1e12}] [expr {abs($qin) * 1e12 / $V}]]
            }
            dict set res $tag $w
        }
        return $res
    }
}
