# Reset benches for hs33_dfrbp_1 (active-low asynchronous RESET_B), on top
# of bench/flops/flops.tcl (same drivers, load, corners, margin):
#   flops::tied_netlist   RESET_B tied to VDD, Q_N internal: the plain D-flop
#                         benches (function, float, transparency) apply
#   flops::deck_reset     RESET_B low while CLK toggles and D changes: Q must
#                         stay low and Q_N high; then released, Q follows D
#   flops::deck_recovery  release of RESET_B before (recovery) / after
#                         (removal) a CLK edge with D=1, swept in one deck
namespace eval flops {
    # Netlist of CELL with RESET_B made an internal net (RB=1: tie to VDD,
    # else left as a net the deck drives) and Q_N internal; writes OUT.
    proc reset_netlist {in cell out tie} {
        set fh [open $in]; set txt [read $fh]; close $fh
        regsub -all {\n\+} $txt " " txt
        set o ""
        foreach line [split $txt \n] {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                set ps [lsearch -all -inline -not -regexp [lrange $line 2 end] {^(RESET_B|Q_N)$}]
                append o ".subckt $cell $ps\n"; continue
            }
            if {$tie && [regexp {^[MXCRmxcr]} $line]} {
                set line [join [lmap w $line {expr {$w eq "RESET_B" ? "VDD" : $w}}]]
                # a capacitor now between VDD and VDD is gone
                if {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)} $line -> a b] && $a eq $b} continue
            }
            append o $line \n
        }
        set fh [open $out w]; puts -nonewline $fh $o; close $fh
        return $out
    }
    # RESET_B (node n_RESET_B) from an ideal source: PWL points {t v}.
    proc rb_source {pts vdd} {
        set p {}
        foreach {t v} $pts { lappend p $t [expr {$v ? $vdd : 0}] }
        return "VRB n_RESET_B 0 [pwl $p]\n"
    }
    # Q written 1 by the edge at 25 ns; RESET_B falls at 60 ns with CLK low
    # (the slave holding the 1): Q must fall at once, and stay below (Q_N
    # above) the margin while CLK toggles at 20 MHz and D changes, up to the
    # release at 205 ns (CLK low); the edges at 225 and 275 ns then take D
    # (1, then 0).
    proc deck_reset {cell netfile corner} {
        lassign [head $cell $netfile $corner "reset held while CLK toggles"] d net vdd
        set cch {}
        for {set t 25} {$t < 300} {incr t 50} { lappend cch $t 0 [expr {$t + 25}] $vdd }
        set dch {}
        foreach t {70 110 130 170 190 215 250} v {0 1 0 1 0 1 0} { lappend dch $t [expr {$v ? 0 : $vdd}] }
        append d "VCI CI 0 [steps $vdd $cch]\nVDI DI 0 [steps 0 $dch]\n"
        append d [rb_source {0 1 60 1 60.1 0 205 0 205.1 1} $vdd]
        append d ".tran 0.05n 300n\n.control\nset noaskquit\nrun\n"
        append d "meas tran qset find v(n_q) at=59n\n"
        append d "meas tran qmax max v(n_q) from=62n to=205n\nmeas tran nmin min v(n_q_n) from=62n to=205n\n"
        append d "meas tran q1 find v(n_q) at=249n\nmeas tran q0 find v(n_q) at=299n\n"
        foreach k {qset qmax nmin q1 q0} { append d "echo R $k \$&$k\n" }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
    }
    proc check_reset {log vdd what} {
        variable margin
        set r [results $log $what]
        set qset [val $r qset]
        set qmax [val $r qmax]; set nmin [val $r nmin]; set q1 [val $r q1]; set q0 [val $r q0]
        set ok [expr {$qset >= (1 - $margin) * $vdd && $qmax <= $margin * $vdd && $nmin >= (1 - $margin) * $vdd && $q1 >= (1 - $margin) * $vdd && $q0 <= $margin * $vdd}]
        return [list $ok [format "Q %.2f V before reset; under reset Q max %.0f mV, Q_N min %.2f V; after release Q %.2f V then %.2f V" $qset [expr {$qmax * 1000}] $nmin $q1 $q0]]
    }
    # Recovery/removal: Q reset, D=1, CLK's source falls at 20 ns (its 50 %
    # at 20.025 ns; the cell's CLK pin, behind the bench's inverter, rises
    # later); RESET_B (ideal, on the pin, 20-80 % 0.03 ns) released at
    # 20 - off ns. Returns per offset: Q at 31 ns; and from the first run the
    # CLK pin's 50 %, 20 % and 80 % times (ckmid, ck20, ck80, s), so that the
    # offsets can be taken from the pin, as the Liberty's are. Offsets from
    # +1.5 ns (well before the edge) to -1.5 ns (well after) in 0.05 ns.
    proc deck_recovery {cell netfile corner} {
        lassign [head $cell $netfile $corner "recovery/removal"] d net vdd
        append d ".param off=1\n"
        append d "VCI CI 0 pwl(0 $vdd 20n $vdd 20.05n 0 40n 0)\nVDI DI 0 0\n"
        append d "VRB n_RESET_B 0 pwl(0 0 {(20-off)*1e-9} 0 {(20.05-off)*1e-9} $vdd 40n $vdd)\n"
        append d ".tran 0.02n 32n\n.control\nset noaskquit\n"
        set offs {}
        for {set i 30} {$i >= -30} {incr i -1} { lappend offs [format %.2f [expr {$i * 0.05}]] }
        set k 0
        foreach o $offs {
            append d "alterparam off=$o\nreset\nrun\nmeas tran qe find v(n_q) at=31n\necho R o$k $o \$&qe\n"
            if {$k == 0} {
                foreach {n f} {ckmid 0.5 ck20 0.2 ck80 0.8} {
                    append d "meas tran $n when v(n_clk)=[expr {$f * $vdd}] rise=1 from=19n\necho R $n \$&$n\n"
                }
            }
            append d "destroy all\n"
            incr k
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $offs $vdd]
    }
    # recovery: the smallest offset before the edge from which every earlier
    # release captures D=1; removal: the smallest delay after the edge from
    # which every later release leaves Q at 0. Returns {recovery removal} ns,
    # from the CLK source's 50 % (the offsets of the deck).
    proc check_recovery {log offs vdd what} {
        variable margin
        set r [results $log $what]
        set rec ""; set rem ""
        set k 0
        foreach o $offs {
            lassign [dict get $r o$k] oo q
            set one [expr {$q >= (1 - $margin) * $vdd}]
            set zero [expr {$q <= $margin * $vdd}]
            if {$o > 0 && $one && $rec eq "" } { set rec_try $o }
            lappend seq [list $o $one $zero]
            incr k
        }
        foreach s $seq { lassign $s o one zero; if {$one} { set rec $o } else break }
        foreach s [lreverse $seq] { lassign $s o one zero; if {$zero} { set rem [expr {-$o}] } else break }
        return [list $rec $rem]
    }
}

# tclsh bench/flops/reset.tcl tie IN CELL OUT: RESET_B tied high, Q_N internal
if {[info exists ::argv0] && [file tail $::argv0] eq "reset.tcl"} {
    lassign $argv cmd in cell out
    if {$cmd ne "tie" || $out eq ""} { puts stderr "usage: tclsh bench/flops/reset.tcl tie IN CELL OUT"; exit 2 }
    flops::reset_netlist $in $cell $out 1
    exit 0
}
