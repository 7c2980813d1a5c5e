# Flip-flop figures for docs/flops.md (tcl/flops_report.tcl): decks for the
# clock-to-Q vs D-arrival sweep (data-to-Q) and the average power at 100 MHz
# over data activities. The benches are those of the Liberty (tcl/charseq.tcl:
# ideal ramps on D and CLK, Q loaded, same timelines and push-out criterion),
# so the report and lib/hs33_<corner>.lib agree by construction.
if {![namespace exists ::hatsel::char] || ![llength [info commands ::hatsel::char::seq_con_point]]} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl char.tcl]
}

namespace eval flopmeas {
    namespace path ::hatsel::char
    # clock period (ns) and measured cycles of the power bench
    variable period 10.0
    variable ncycles 16
    variable activities {0 0.125 0.25 0.5 1}

    # ---- data-to-Q: clock-to-Q over the D arrival ------------------------
    # KIND setup_rise / setup_fall, D and CLK slews DSL CSL (ns), XS: D 50 %
    # to CLK 50 % times (ns). Lines: S x tq qe (s, V).
    proc deck_sweep {info cinfo net kind dsl csl xs} {
        variable ::hatsel::char::seq_cload
        lassign [seq_pins $info] ck dp qp
        set p [seq_con_point $info $cinfo $kind $dsl $csl]
        set V [dict get $p V]
        set out [dict get $p out]
        set d [deck_head $info $cinfo $net]
        append d "vclk [seq_node $ck] 0 pwl(0 0 1 0)\nvd [seq_node $dp] 0 pwl(0 0 1 0)\n"
        append d "cl $out 0 [fmt [expr {[dict get $p load] * 1e-12}]]\n.control\nset noaskquit\nset numdgt=10\n"
        set run [string map {@X@ x} [dict get $p setup]]
        set tmax [dict get $p tmax]
        set tnom [dict get $p tnom]
        foreach x $xs {
            append d "let x = [fmt [expr {$x * 1e-9}]]\n$run\n"
            append d "tran [fmt $tmax] [fmt $tnom] 0 [fmt $tmax]\n"
            append d "let tq = 0\nmeas tran tq when v($out)=[fmt [expr {$V / 2.0}]] [dict get $p qedge]=1 td=[fmt [expr {[dict get $p tcs] - 0.01e-9}]]\n"
            append d "meas tran qe find v($out) at=[fmt [expr {$tnom * 0.999}]]\n"
            append d "echo S $x \$&tq \$&qe\ndestroy all\n"
        }
        return [list [::hatsel::spice::done $d] [dict get $p tc] $V [dict get $p qedge]]
    }

    # -> list of {x_ns cq_ns dq_ns} for the clean captures (Q right at the
    # end), in sweep order
    proc parse_sweep {log tc V qedge what} {
        set out {}
        foreach l [::hatsel::spice::lines $log S $what] {
            lassign $l x tq qe
            if {![string is double -strict $tq] || $tq <= 0 || ![string is double -strict $qe]} { continue }
            set good [expr {$qedge eq "rise" ? $qe > 0.9 * $V : $qe < 0.1 * $V}]
            if {!$good} { continue }
            set cq [expr {($tq - $tc) * 1e9}]
            lappend out [list $x $cq [expr {$x + $cq}]]
        }
        return $out
    }

    # ---- average power over data activity ----------------------------------
    # CLK at 1/period with ramps of SL (ns); D (same ramps) toggles at the
    # falling edge before rising edge k (k = 1..ncycles) when the activity
    # count steps there; one preset cycle first. Power from VDD and the
    # energy the CLK and D sources deliver, averaged over the ncycles
    # periods from 1 ns before the first measured rising edge.
    # Line: W act start P_vdd_W P_in_W
    proc deck_power {info cinfo net act start sl} {
        variable period
        variable ncycles
        variable ::hatsel::char::seq_cload
        lassign [seq_pins $info] ck dp qp
        set V [dict get $cinfo vdd]
        set T [seq_ramp $sl]
        set P [expr {$period * 1e-9}]
        set d [deck_head $info $cinfo $net]
        set clk [list 0 0]
        set dw [list 0 [expr {$start * $V}]]
        set dv $start
        for {set k 0} {$k <= $ncycles} {incr k} {
            set r [expr {$k * $P + 0.25 * $P}]
            if {$k > 0 && floor($k * $act + 1e-9) > floor(($k - 1) * $act + 1e-9)} {
                # toggle at the previous falling edge
                set f [expr {$r - 0.5 * $P}]
                lappend dw $f [expr {$dv * $V}] [expr {$f + $T}] [expr {(1 - $dv) * $V}]
                set dv [expr {1 - $dv}]
            }
            lappend clk $r 0 [expr {$r + $T}] $V [expr {$r + 0.5 * $P}] $V [expr {$r + 0.5 * $P + $T}] 0
        }
        set t0 [expr {$P + 0.25 * $P - 1e-9}]
        set t1 [expr {$t0 + $ncycles * $P}]
        append d "vclk [seq_node $ck] 0 [seq_pwl_src $clk]\nvd [seq_node $dp] 0 [seq_pwl_src $dw]\n"
        append d "cl [seq_node $qp] 0 [fmt [expr {$seq_cload * [dict get $info cscale] * 1e-12}]]\n"
        append d ".control\nset noaskquit\nset numdgt=10\n"
        append d "tran 10p [fmt [expr {$t1 + 1e-9}]] 0 [fmt $::hatsel::char::seq_tmax]\n"
        append d "let pin = -(v([seq_node $ck]) * i(vclk) + v([seq_node $dp]) * i(vd))\n"
        append d "meas tran idd avg i(vdd) from=[fmt $t0] to=[fmt $t1]\n"
        append d "meas tran pin avg pin from=[fmt $t0] to=[fmt $t1]\n"
        append d "let pdd = -idd * [fmt $V]\n"
        return [::hatsel::spice::done "${d}echo W $act $start \$&pdd \$&pin\n"]
    }

    proc parse_power {log what} {
        foreach l [::hatsel::spice::lines $log W $what] {
            lassign $l act start pdd pin
            return [list $pdd $pin]
        }
        error "no power line for $what"
    }
}
