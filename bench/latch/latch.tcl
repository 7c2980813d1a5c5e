# HATSEL latch and clock-gate benches (ngspice -b, kit HV models), run on a
# netlist holding ".subckt CELL ..." (Magic's build/ext/CELL.spice).
# Sourced by tests/test_latch.tcl. Helpers (pwl, steps, run_decks,
# results, val) come from bench/flops/flops.tcl.
#
# Drive: every input through an hs33-size inverter (the clock's with two
# fingers) from an ideal source XI (pin X = !XI); outputs carry 10 fF.
# (the kit's diodes.lib is included for the antenna cell's diodes).
# Corners as the flop benches: tt = mos_tt 3.3 V 25 C, ss = mos_ss 3.0 V 125 C.
#   transp (dlhq): Q follows D while GATE = 1 (sampled 6 ns after each D
#          change), holds 1 and then 0 while GATE = 0 and D toggles.
#   glitch (lgcp): GATE changes while CLK is high (rising, falling, a short
#          pulse) and while CLK is low; GCLK must pulse in a cycle exactly
#          when GATE was 1 at its rising CLK edge, full width, and stay
#          within 10 % of VSS everywhere else.
#   delay: D->Q, GATE->Q (dlhq) and CLK->GCLK (lgcp), 50 % to 50 %.
#   cap:   input pin capacitance, charge drawn from an ideal ramp 0 -> VDD
#          (and back) over 1 ns, other inputs held as given.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] bench flops flops.tcl]

namespace eval latchbench {
    variable cload 10f

    # run folder: build/flops/latch_SUB (with the kit's .spiceinit)
    proc dir {sub} { flops::rundir latch_$sub }

    # First lines of every deck: title, models at CORNER, the netlist.
    proc top {title cell netfile corner} {
        lassign [flops::corner $corner] lib vdd temp
        return "* $title: $cell at $corner ($netfile)\n.lib cornerMOShv.lib $lib\n.temp $temp\n.option num_threads=1\n.include diodes.lib\n.include $netfile\nVSS VSS 0 0\n"
    }

    # Deck head: models, supplies, one driver inverter per input (strong:
    # two fingers), 10 fF on each output, the cell X1 with pins in ORDER
    # (SWAP: two pin names whose nets trade places: a damaged hookup).
    proc head {cell netfile corner title ins strong outs order {swap {}}} {
        variable cload
        lassign [flops::corner $corner] lib vdd temp
        set d [top $title $cell $netfile $corner]
        append d "VDD VDD 0 $vdd\n"
        foreach p $ins {
            set k [expr {$p in $strong ? 2 : 1}]
            append d [format "XD%sP %s %sI VDD VDD sg13_hv_pmos w=%.3fu l=0.45u ng=%d\n" $p $p $p [expr {0.945 * $k}] $k]
            append d [format "XD%sN %s %sI VSS VSS sg13_hv_nmos w=%.3fu l=0.45u ng=%d\n" $p $p $p [expr {0.625 * $k}] $k]
        }
        foreach o $outs { append d "CL$o $o 0 $cload\n" }
        set conn $order
        if {[llength $swap] == 2} {
            lassign $swap a b
            set ia [lsearch $conn $a]; set ib [lsearch $conn $b]
            lset conn $ia $b; lset conn $ib $a
        }
        append d "X1 $conn $cell\n"
        return [list $d $vdd]
    }

    # Level of a pin from the wanted logic value (its source is inverted).
    proc src {vdd changes v0} {
        set ch {}
        foreach {t v} $changes { lappend ch $t [expr {$v ? 0 : $vdd}] }
        return [flops::steps [expr {$v0 ? 0 : $vdd}] $ch]
    }

    # ---- dlhq: transparency and hold ----------------------------------------
    # GATE = 1 over 0-60 and 110-160; D toggles every 10 ns (Q sampled 6 ns
    # after each change); GATE falls at 60 with D = 1 and at 160 with D = 0;
    # D toggles every 7 ns while GATE = 0 (Q must hold).
    proc deck_transp {cell netfile corner {swap {}}} {
        lassign [head $cell $netfile $corner transparency {D GATE} {GATE} {Q} {D GATE Q VDD VSS} $swap] d vdd
        set g {60 0 110 1 160 0}
        set dch {}; set samp {}; set v 0
        foreach t {15 25 35 45 55} { set v [expr {!$v}]; lappend dch $t $v; lappend samp [expr {$t + 6}] $v }
        foreach t {65 72 79 86 93 100} { set v [expr {!$v}]; lappend dch $t $v }
        lappend dch 104 0
        set v 0
        foreach t {115 125 135 145} { set v [expr {!$v}]; lappend dch $t $v; lappend samp [expr {$t + 6}] $v }
        lappend dch 152 0
        foreach t {165 172 179 186 193 200} { set v [expr {!$v}]; lappend dch $t $v }
        append d "VDI DI 0 [src $vdd $dch 0]\nVGATEI GATEI 0 [src $vdd $g 1]\n"
        append d ".tran 0.05n 210n\n.control\nset noaskquit\nrun\n"
        set i 0
        foreach {t v} $samp {
            append d "meas tran s$i find v(q) at=${t}n\necho R s$i $v \$&s$i\n"; incr i
        }
        foreach {nm a b} {h1 62 110 h0 162 210} {
            append d "meas tran mx_$nm max v(q) from=${a}n to=${b}n\nmeas tran mn_$nm min v(q) from=${a}n to=${b}n\n"
            append d "echo R $nm \$&mn_$nm \$&mx_$nm\n"
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
    }
    proc check_transp {log vdd} {
        set r [flops::results $log transparency]
        set bad {}; set m [expr {0.1 * $vdd}]; set n 0
        dict for {k x} $r {
            if {![string match s* $k]} continue
            lassign $x want q
            incr n
            if {abs($q - $want * $vdd) > $m} { lappend bad [format "%s: Q %.2f V, D %d" $k $q $want] }
        }
        lassign [dict get $r h1] mn mx
        if {$mn < $vdd - $m} { lappend bad [format "hold 1: Q down to %.2f V" $mn] }
        lassign [dict get $r h0] mn mx
        if {$mx > $m} { lappend bad [format "hold 0: Q up to %.2f V" $mx] }
        if {$n == 0} { lappend bad "no samples" }
        return [list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "$n transparent samples, hold 1 and 0 while D toggles"}]]
    }

    # ---- lgcp: glitch-free gating ------------------------------------------
    # CLK high over [10 + 20k, 20 + 20k], k = 0..5. GATE (wanted level) and
    # the expected pulses: the comments give GATE at each rising edge.
    variable icg_gate {14 1 34 0 53 1 57 0 64 1 73 0 76 1 84 0 86 1 88 0 105 1}
    variable icg_pulse {0 1 0 1 0 1}
    proc deck_glitch {cell netfile corner {swap {}}} {
        variable icg_gate; variable icg_pulse
        lassign [head $cell $netfile $corner glitch {CLK GATE} {CLK} {GCLK} {CLK GATE GCLK VDD VSS} $swap] d vdd
        set c {}
        for {set k 0} {$k < [llength $icg_pulse]} {incr k} { lappend c [expr {10 + 20 * $k}] 1 [expr {20 + 20 * $k}] 0 }
        append d "VCLKI CLKI 0 [src $vdd $c 0]\nVGATEI GATEI 0 [src $vdd $icg_gate 0]\n"
        append d ".tran 0.02n 130n\n.control\nset noaskquit\nrun\n"
        for {set k 0} {$k < [llength $icg_pulse]} {incr k} {
            set r [expr {10 + 20 * $k}]
            # high phase: from 1.5 ns after the edge (the cell's delay) to the
            # falling edge; low phase: 1.5 ns after the fall to the next rise
            append d "meas tran hx$k max v(gclk) from=[expr {$r + 1.5}]n to=[expr {$r + 10}]n\n"
            append d "meas tran hn$k min v(gclk) from=[expr {$r + 1.5}]n to=[expr {$r + 10}]n\n"
            append d "meas tran lx$k max v(gclk) from=[expr {$r + 11.5}]n to=[expr {$r + 20}]n\n"
            append d "echo R c$k \$&hn$k \$&hx$k \$&lx$k\n"
        }
        append d "meas tran lx max v(gclk) from=0n to=10n\necho R lead \$&lx\n"
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
    }
    proc check_glitch {log vdd} {
        variable icg_pulse
        set r [flops::results $log glitch]
        set bad {}; set m [expr {0.1 * $vdd}]
        set k 0
        foreach p $icg_pulse {
            lassign [dict get $r c$k] hn hx lx
            if {$p && $hn < $vdd - $m} { lappend bad [format "cycle %d: pulse cut to %.2f V" $k $hn] }
            if {!$p && $hx > $m} { lappend bad [format "cycle %d: GCLK %.2f V while gated off" $k $hx] }
            if {$lx > $m} { lappend bad [format "cycle %d: GCLK %.2f V while CLK low" $k $lx] }
            incr k
        }
        if {[lindex [dict get $r lead] 0] > $m} { lappend bad "GCLK high before the first edge" }
        return [list [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "$k cycles, GATE changing while CLK high and low, no glitch"}]]
    }

    # ---- delays ----------------------------------------------------------
    # dlhq: D -> Q with GATE = 1 (D rises at 10, falls at 30); GATE -> Q
    # (D = 1 with GATE = 0, then GATE rises at 50; D = 0, GATE rises at 90).
    # lgcp: CLK -> GCLK with GATE = 1 (CLK rises at 10, falls at 20).
    proc deck_delay {cell netfile corner} {
        if {[string match *dlhq* $cell]} {
            lassign [head $cell $netfile $corner delay {D GATE} {GATE} {Q} {D GATE Q VDD VSS}] d vdd
            append d "VDI DI 0 [src $vdd {10 1 30 0 45 1 70 0} 0]\n"
            append d "VGATEI GATEI 0 [src $vdd {40 0 50 1 60 0 90 1} 1]\n"
            set meas {dq_r d q rise 1 rise 1 dq_f d q fall 1 fall 1 gq_r gate q rise 1 rise 2 gq_f gate q rise 2 fall 2}
        } else {
            lassign [head $cell $netfile $corner delay {CLK GATE} {CLK} {GCLK} {CLK GATE GCLK VDD VSS}] d vdd
            append d "VCLKI CLKI 0 [src $vdd {10 1 20 0} 0]\nVGATEI GATEI 0 [src $vdd {2 1} 0]\n"
            set meas {cg_r clk gclk rise 1 rise 1 cg_f clk gclk fall 1 fall 1}
        }
        set h [expr {$vdd / 2.0}]
        append d ".tran 0.005n 100n\n.control\nset noaskquit\nrun\n"
        foreach {nm a b ea na eb nb} $meas {
            append d "meas tran $nm trig v($a) val=$h $ea=$na targ v($b) val=$h $eb=$nb\necho R $nm \$&$nm\n"
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
    }

    # ---- input capacitance ------------------------------------------------
    # PIN ramps 0 -> VDD over 1 ns at 1 ns and back at 6 ns from an ideal
    # source; the other inputs sit at HELD ({pin level ...}); C = charge /
    # VDD, averaged over both ramps.
    proc deck_cap {cell netfile corner order pin held} {
        lassign [flops::corner $corner] lib vdd temp
        set d [top "pin cap $pin" $cell $netfile $corner]
        append d "VDD VDD 0 $vdd\n"
        append d "VP $pin 0 pwl(0 0 1n 0 2n $vdd 6n $vdd 7n 0 11n 0)\n"
        foreach {p v} $held { append d "V$p $p 0 [expr {$v * $vdd}]\n" }
        append d "X1 $order $cell\n.tran 0.002n 11n\n.control\nset noaskquit\nrun\n"
        append d "meas tran qr integ i(VP) from=0.5n to=5.5n\nmeas tran qf integ i(VP) from=5.5n to=10.5n\n"
        append d "let c = (qf - qr) / 2 / $vdd\necho R cap \$&c\necho FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
    }

    # ---- small-signal capacitance at 1 MHz ---------------------------------
    # PIN (VDD for a decap) at BIAS (fraction of VDD) with an AC source, the
    # other supply pins at their rails; C = -Im(I) / (2 pi f).
    proc deck_ac {cell netfile corner order pin bias} {
        lassign [flops::corner $corner] lib vdd temp
        set d [top "capacitance of $pin at [expr {$bias * $vdd}] V" $cell $netfile $corner]
        if {$pin ne "VDD"} { append d "VDD VDD 0 $vdd\n" }
        append d "V$pin $pin 0 dc [expr {$bias * $vdd}] ac 1\nX1 $order $cell\n"
        append d ".ac lin 1 1meg 1meg\n.control\nset noaskquit\nrun\n"
        append d "let c = -imag(i(V$pin)) / (2 * 3.14159265 * 1e6)\necho R cap \$&c\necho FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
    }
}
