# HATSEL flip-flop circuit benches: function, floating nodes (this file),
# transparency, clock-to-Q and rough setup, the runner and verdicts
# (flopcheck.tcl). Users of the SPICE engine (tcl/spice.tcl: corners, deck
# head, netlists, pool). Sourced by bench/flops/run.tcl and
# tests/test_flops_circuit.tcl.
#
# Every bench takes a SPICE netlist file holding ".subckt CELL ... .ends" in
# the kit's X-instance form (made from the CDL by cdl2spice, or Magic's
# build/ext/CELL.spice) and connects it by pin name, so the same benches run
# before and after layout. The subcircuit is copied with its internal nets
# made ports (probe copy) so that benches can reach every node.
#
# Drive: D and CLK come through hs33-size inverters (pMOS 0.945/0.45,
# nMOS 0.625/0.45; the CLK driver has two fingers) from ideal sources, Q
# carries 10 fF. Corners: any name of the engine (hatsel::spice::pvt): tt,
# ss, or a PVT name such as ss_3p00V_m40C; flops::model, when set, replaces
# the model section (e.g. mos_tt_mismatch for Monte Carlo).

if {![namespace exists ::hatsel::spice]} {
    source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl spice.tcl]
}

namespace eval flops {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cload 10f
    variable margin 0.10   ;# fraction of VDD: level, float and glitch bound
    variable model ""      ;# model section override ("": mos_<process>)

    # Corner C (tt, ss, a PVT name such as ss_3p00V_m40C) -> {model vdd temp};
    # "/SECTION" after the name, or MODEL, overrides the model section (e.g.
    # tt_3p30V_25C/mos_tt_mismatch); default flops::model.
    proc corner {c {model ""}} {
        regexp {^(.*)/(mos_\w+)$} $c -> c model
        if {$model eq ""} { set model $::flops::model }
        set p [::hatsel::spice::pvt $c $model]
        return [list [dict get $p model] [dict get $p vdd] [dict get $p temp]]
    }

    # ---- netlists --------------------------------------------------------
    # CDL (kit form, M lines) -> X-instance SPICE file OUT (the engine's
    # conversion). For exploration: a release check reads the extraction.
    proc cdl2spice {cdl out} {
        set t [join [::hatsel::spice::cdl2spice [::hatsel::spice::joined_lines [::hatsel::spice::slurp $cdl]] $cdl] \n]
        file mkdir [file dirname $out]
        ::hatsel::spice::write_file $out $t\n
        return $out
    }

    # Read the subcircuit CELL from a netlist file: dict pins, nets (internal,
    # every net on a device line that is not a pin), body (device lines), and
    # devs: list of {name gate-net type drain source body} for each MOS.
    proc readnet {file cell} {
        set sc [::hatsel::spice::subckt $cell $file]
        set pins [dict get $sc ports]
        set nets {}; set devs {}
        foreach l [dict get $sc body] {
            set f [lindex $l 0]
            switch -glob -nocase -- $f {
                X* {
                    # X name d g s b model params (kit MOS) ; other X: all
                    # tokens up to the first with '=' minus the model name
                    set toks {}
                    foreach t [lrange $l 1 end] { if {[string first = $t] >= 0} break; lappend toks $t }
                    set model [lindex $toks end]
                    set conn [lrange $toks 0 end-1]
                    if {[string match -nocase *sg13_hv_?mos $model]} {
                        lassign $conn d g s b
                        lappend devs [list $f $g [expr {[string match -nocase *nmos $model] ? "n" : "p"}] $d $s $b]
                    }
                }
                C* - R* { set conn [lrange $l 1 2] }
                default { error "readnet: unexpected line '$l' in $file" }
            }
            foreach n $conn {
                if {$n ni $pins && $n ni $nets && $n ne "0"} { lappend nets $n }
            }
        }
        return [dict create pins $pins nets $nets body [dict get $sc body] devs $devs]
    }

    # Probe copy: subckt CELL_probe with pins + internal nets as ports.
    proc probe_subckt {net cell} {
        set ports [concat [dict get $net pins] [dict get $net nets]]
        return ".subckt ${cell}_probe $ports\n[join [dict get $net body] \n]\n.ends"
    }

    # Node of a pin or net in a deck (the engine's naming: n_<name>).
    proc nn {n} { return [::hatsel::spice::node $n] }

    # Deck head: the engine's (models, temperature, supplies, the probe
    # instance), then the drivers and the load. DI and CI are the ideal
    # sources' nodes: D = !DI, CLK = !CI. -> {deck net vdd}
    proc head {cell netfile corner title} {
        variable cload
        set net [readnet $netfile $cell]
        foreach p {D CLK Q VDD VSS} {
            if {$p ni [dict get $net pins]} { error "$cell in $netfile has no pin $p" }
        }
        # CORNER may carry a model section (pt/mos_tt_mismatch): the PVT name
        # is the part before the slash, the section comes from flops::corner
        set pvt [::hatsel::spice::pvt [lindex [split $corner /] 0] [lindex [corner $corner] 0]]
        set ports [concat [dict get $net pins] [dict get $net nets]]
        set d [::hatsel::spice::head -pvt $pvt -title [list "$title: $cell at $corner ($netfile)"] \
            -netlist [probe_subckt $net $cell] \
            -inst [::hatsel::spice::instance X1 ${cell}_probe $ports $ports "$cell in $netfile"]]
        append d "XDP n_d DI vdd vdd sg13_hv_pmos w=0.945u l=0.45u ng=1\n"
        append d "XDN n_d DI vss vss sg13_hv_nmos w=0.625u l=0.45u ng=1\n"
        append d "XCP n_clk CI vdd vdd sg13_hv_pmos w=1.89u l=0.45u ng=2\n"
        append d "XCN n_clk CI vss vss sg13_hv_nmos w=1.25u l=0.45u ng=2\n"
        append d "CL n_q 0 $cload\n"
        return [list $d $net [dict get $pvt vdd]]
    }

    # PWL text from a list of {t v} pairs (t in ns).
    proc pwl {pts} {
        set o "pwl("
        foreach {t v} $pts { append o [format "%.4fn %.4g " $t $v] }
        return "[string trimright $o])"
    }

    # Step waveform: initial value v0, then list of {t v} changes with slew s (ns).
    proc steps {v0 changes {s 0.1}} {
        set pts [list 0 $v0]
        set cur $v0
        foreach {t v} $changes {
            if {$v == $cur} continue
            lappend pts $t $cur [expr {$t + $s}] $v
            set cur $v
        }
        return [pwl $pts]
    }

    # ---- running (the engine's pool) --------------------------------------
    proc rundir {sub} {
        return [::hatsel::spice::rundir [file join [::hatsel::spice::builddir] flops $sub]]
    }

    # Run decks (list of {dir file}) up to N at once; returns list of logs.
    # DONECMD, if given, is called with a deck's index when it ends.
    proc run_decks {decks {n 0} {donecmd ""}} { return [::hatsel::spice::run $decks $n $donecmd] }

    proc writedeck {dir name text} {
        ::hatsel::spice::write_file $dir/$name $text
        return [list $dir $name]
    }

    # Collect "R key value..." lines of a log; error if the deck did not end.
    proc results {log what} {
        set r {}
        foreach l [::hatsel::spice::lines $log R $what] { dict set r [lindex $l 0] [lrange $l 1 end] }
        return $r
    }
    proc val {r k} {
        if {![dict exists $r $k]} { error "no result '$k'" }
        set v [lindex [dict get $r $k] 0]
        if {![string is double -strict $v]} { error "result '$k' is '$v'" }
        return $v
    }

    # ---- a. function -------------------------------------------------------
    # Random D over NE rising edges at period T (ns). D changes at the falling
    # edge (T/2 before the next rising edge). Returns deck; bits in ::flops::bits
    proc deck_function {cell netfile corner T ne seed} {
        lassign [head $cell $netfile $corner "function T=${T}ns"] d net vdd
        expr {srand($seed)}
        set bits {}
        for {set k 0} {$k < $ne} {incr k} { lappend bits [expr {rand() < 0.5 ? 0 : 1}] }
        # CLK rises at t_k = T*(k+1), falls at t_k + T/2; D for edge k set at t_k - T/2
        set cch {}; set dch {}
        for {set k 0} {$k < $ne} {incr k} {
            set tk [expr {$T * ($k + 1)}]
            lappend cch $tk 0 [expr {$tk + $T/2.0}] $vdd
            lappend dch [expr {$tk - $T/2.0}] [expr {[lindex $bits $k] ? 0 : $vdd}]
        }
        set tend [expr {$T * ($ne + 1)}]
        append d "VCI CI 0 [steps $vdd $cch]\nVDI DI 0 [steps [expr {[lindex $bits 0] ? 0 : $vdd}] $dch]\n"
        append d ".tran [expr {$T/200.0}]n ${tend}n\n.control\nset noaskquit\nrun\n"
        for {set k 1} {$k <= $ne} {incr k} {
            # sample just before edge k (shows the value taken at edge k-1)
            set ts [expr {$T * ($k + 1) - 0.05 * $T}]
            append d "meas tran s$k find v(n_q) at=${ts}n\necho R s$k \$&s$k\n"
        }
        return [list [::hatsel::spice::done $d] $bits $vdd]
    }
    # Check: returns {ok msg}
    proc check_function {log bits vdd what} {
        variable margin
        set r [results $log $what]
        set bad {}
        set n 0
        for {set k 1} {$k <= [llength $bits]} {incr k} {
            set q [val $r s$k]
            set want [lindex $bits [expr {$k - 1}]]
            set ok [expr {$want ? $q >= (1 - $margin) * $vdd : $q <= $margin * $vdd}]
            incr n
            if {!$ok} { lappend bad [format "edge %d want %d got %.2f V" [expr {$k - 1}] $want $q] }
        }
        if {[llength $bad]} { return [list 0 "[llength $bad] of $n samples wrong: [lrange $bad 0 3]"] }
        return [list 1 "$n edges"]
    }

    # ---- b. floating nodes -------------------------------------------------
    # States: CLK level, D level, Q held; all eight decide. Four write Q = D
    # with a rising edge (CLK=1: left high; CLK=0: then falls); the four
    # others change D after the edge (Q = !D), still static.
    # Method: .tran writes the state (edge at 10 ns, CLK falls at 20 ns for
    # CLK=0 states, D changes at 25 ns for Q != D states), then from 35 ns a
    # +1 uA or -1 uA source into one node (alterparam loop, one node at a
    # time); node voltages at 60 ns must lie within margin*VDD of a rail.
    proc float_states {} {
        set s {}
        foreach clk {0 1} { foreach dv {0 1} { foreach eq {1 0} { lappend s [list $clk $dv $eq] } } }
        return $s
    }
    variable float_tmax 0.5n
    proc deck_float {cell netfile corner st} {
        variable float_tmax
        lassign $st clk dv eq
        lassign [head $cell $netfile $corner "float CLK=$clk D=$dv Q=[expr {$eq ? $dv : !$dv}]"] d net vdd
        set nodes [concat Q [dict get $net nets]]
        set qv [expr {$eq ? $dv : !$dv}]
        # CI = !CLK ; DI = !D
        set cch [list 10 0]
        if {!$clk} { lappend cch 20 $vdd }
        set dch {}
        if {!$eq} { lappend dch 25 [expr {$dv ? 0 : $vdd}] }
        append d "VCI CI 0 [steps $vdd $cch]\nVDI DI 0 [steps [expr {$qv ? 0 : $vdd}] $dch]\n"
        # One transient per state: after the state settles (35 ns) each node
        # in turn gets +1 uA, then -1 uA, in its own window (ramp 0.5 ns,
        # held 3.5 ns, released 2 ns before the next); the node is read at
        # the end of each window. A node that lets the injection flip the
        # state fails there and spoils the later windows: still a failure.
        set t0 35.0; set w 4.0; set gap 2.0; set r 0.5
        set k 0
        set i 0
        set meas ""
        foreach n $nodes {
            set node [nn $n]
            set lc $node
            set pts [list 0 0]
            foreach sg {p m} a {1e-6 -1e-6} {
                set s0 [expr {$t0 + $k * ($w + $gap)}]
                lappend pts $s0 0 [expr {$s0 + $r}] $a [expr {$s0 + $w}] $a [expr {$s0 + $w + $r}] 0
                append meas "meas tran v find v($lc) at=[format %.4f [expr {$s0 + $w}]]n\necho R ${sg}_$i \$&v\n"
                incr k
            }
            append meas "meas tran b$i find v($lc) at=[format %.4f [expr {$t0 - 1.0}]]n\necho R base_$i \$&b$i\n"
            set o "pwl("
            foreach {t v} $pts { append o [format "%.4fn %.4g " $t $v] }
            append d "I$i 0 $node [string trimright $o])\n"
            incr i
        }
        set tend [expr {$t0 + $k * ($w + $gap) + 1.0}]
        # every node again after the last window: no injection flipped it
        for {set j 0} {$j < $i} {incr j} {
            append meas "meas tran e$j find v([nn [lindex $nodes $j]]) at=[format %.4f [expr {$tend - 0.1}]]n\necho R end_$j \$&e$j\n"
        }
        # step cap 0.5 ns (ngspice's default cap is the 0.05 ns print step):
        # the bench reads DC levels after 3.5 ns holds and the ramps are
        # breakpoints; against the 0.05 ns cap the node voltages moved by
        # 2 mV at most (hs33_dff17 at tt, ss -40 C, ff 125 C; the bound is
        # margin x VDD) for 3.5 x less CPU (docs/char_speed.md)
        append d ".tran 0.05n [format %.1f $tend]n 0 $float_tmax\n.control\nset noaskquit\nrun\n$meas"
        return [list [::hatsel::spice::done $d] $nodes $vdd [stack_nodes $net]]
    }
    # Stack nodes of a netlist dict (readnet): internal nets that are the
    # gate of no MOS and join only drains/sources of two or more MOS of one
    # type (the middle of a series stack, e.g. the foot k of NM4/NM5 over
    # NM6). Such a node drives no gate, so its level cannot switch a device
    # on or leak through one: a level between the rails is harmless as long
    # as the storage nodes keep their state (check_float's end test).
    proc stack_nodes {net} {
        set out {}
        foreach n [dict get $net nets] {
            set types {}; set cnt 0; set gate 0
            foreach dv [dict get $net devs] {
                lassign $dv name g ty d s b
                if {$g eq $n} { set gate 1; break }
                if {$d eq $n || $s eq $n} { incr cnt; lappend types $ty }
                if {$b eq $n} { set gate 1; break }
            }
            if {!$gate && $cnt >= 2 && [llength [lsort -unique $types]] == 1} { lappend out $n }
        }
        return $out
    }
    # Returns {ok cells}: cells = node label..., label L/H (level at the
    # state) + worst distance to a rail over base, +1 uA, -1 uA; "!" beyond
    # margin*VDD; "!moved" when a node ends (after every node's injection)
    # more than margin*VDD from its level before any injection (the
    # injections flipped the state); a STACK node (stack_nodes) beyond the
    # margin is labelled "stack" and does not fail; its state change does.
    proc check_float {log nodes vdd what {stack {}}} {
        variable margin
        set r [results $log $what]
        set ok 1; set cells {}
        set i 0
        foreach n $nodes {
            set worst 0.0
            foreach sg {base p m} {
                set v [val $r ${sg}_$i]
                set dist [expr {min(abs($v), abs($vdd - $v))}]
                if {$dist > $worst} { set worst $dist }
            }
            set b [val $r base_$i]
            set lvl [expr {$b > $vdd / 2 ? "H" : "L"}]
            set moved [expr {abs([val $r end_$i] - $b) > $margin * $vdd}]
            if {$moved} {
                set ok 0; set lvl "${lvl}!moved"
            } elseif {$worst > $margin * $vdd} {
                if {$n in $stack} { set lvl "stack$lvl" } else { set ok 0; set lvl "${lvl}!" }
            }
            lappend cells $n [format "%s%.0fmV" $lvl [expr {$worst * 1000}]]
            incr i
        }
        return [list $ok $cells]
    }

}
source [file join [file dirname [file normalize [info script]]] flopcheck.tcl]
