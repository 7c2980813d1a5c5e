# HATSEL flip-flop circuit benches (ngspice -b, kit HV models).
# Sourced by bench/flops/run.tcl and tests/test_flops_circuit.tcl.
#
# Every bench takes a SPICE netlist file holding ".subckt CELL ... .ends" in
# the kit's X-instance form (made from the CDL by cdl2spice, or Magic's
# build/ext/CELL.spice) and connects it by pin name, so the same benches run
# before and after layout. The subcircuit is copied with its internal nets
# made ports (probe copy) so that benches can reach every node.
#
# Drive: D and CLK come through hs33-size inverters (pMOS 0.945/0.45,
# nMOS 0.625/0.45; the CLK driver has two fingers) from ideal sources, Q
# carries 10 fF. Corners: tt = mos_tt 3.3 V 25 C, ss = mos_ss 3.0 V 125 C.

namespace eval flops {
    variable corners {tt {mos_tt 3.3 25} ss {mos_ss 3.0 125}}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cload 10f
    variable margin 0.10   ;# fraction of VDD: level, float and glitch bound

    # A corner: tt, ss (the table above) or a PVT name process_voltage_temp
    # like tt_3p30V_25C, ss_3p00V_m40C (m40 = -40 C); "/SECTION" after it
    # overrides the model section (e.g. tt_3p30V_25C/mos_tt_mismatch).
    proc corner {c} {
        variable corners
        set sec ""
        regexp {^(.*)/(mos_\w+)$} $c -> c sec
        if {[dict exists $corners $c]} {
            set r [dict get $corners $c]
        } elseif {[regexp {^(tt|ss|ff|sf|fs)_(\d+)p(\d+)V_(m?)(\d+)C$} $c -> p vi vf m t]} {
            set r [list mos_$p $vi.$vf [expr {$m eq "m" ? -$t : $t}]]
        } else {
            error "hatsel: unknown corner '$c' (tt, ss or process_voltage_temp like ss_3p00V_m40C)"
        }
        if {$sec ne ""} { lset r 0 $sec }
        return $r
    }

    # ---- netlists --------------------------------------------------------
    # CDL (kit form, M lines) -> X-instance SPICE subcircuit. The m= factor is
    # kept only when it is not 1.
    proc cdl2spice {cdl out} {
        set fh [open $cdl]; set txt [read $fh]; close $fh
        set o ""
        foreach line [split $txt \n] {
            set l [string trim $line]
            if {[regexp -nocase {^\.subckt\s} $l] || [regexp -nocase {^\.ends} $l]} {
                append o [string tolower [lindex $l 0]] " " [join [lrange $l 1 end]] \n
                continue
            }
            if {[regexp {^[Mm](\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$} $l -> nm d g s b model rest]} {
                set ps {}
                foreach kv $rest {
                    if {[regexp -nocase {^m=(.*)$} $kv -> m]} {
                        if {$m ne "1"} { lappend ps "m=$m" }
                    } else { lappend ps $kv }
                }
                append o "XM$nm $d $g $s $b $model [join $ps]\n"
                continue
            }
            if {$l eq "" || [string match {[*$]*} $l]} { append o $line \n; continue }
            error "cdl2spice: cannot read line '$line' in $cdl"
        }
        file mkdir [file dirname $out]
        set fh [open $out w]; puts -nonewline $fh $o; close $fh
        return $out
    }

    # Read the subcircuit CELL from a netlist file: dict pins, nets (internal,
    # every net on a device line that is not a pin), body (device lines), and
    # gates: list of {name gate-net type drain source} for each MOS.
    proc readnet {file cell} {
        set fh [open $file]; set txt [read $fh]; close $fh
        # join continuation lines
        regsub -all {\n\+} $txt " " txt
        set in 0; set pins {}; set body {}; set nets {}; set devs {}
        foreach line [split $txt \n] {
            set l [string trim $line]
            if {!$in} {
                if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $l -> p]} {
                    set pins $p; set in 1
                }
                continue
            }
            if {[regexp -nocase {^\.ends} $l]} { break }
            if {$l eq "" || [string index $l 0] eq "*"} { continue }
            lappend body $l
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
                if {[lsearch -exact $pins $n] < 0 && [lsearch -exact $nets $n] < 0 && $n ne "0"} {
                    lappend nets $n
                }
            }
        }
        if {!$in} { error "readnet: no .subckt $cell in $file" }
        return [dict create pins $pins nets $nets body $body devs $devs]
    }

    # Probe copy: subckt CELL_probe with pins + internal nets as ports.
    proc probe_subckt {net cell} {
        set ports [concat [dict get $net pins] [dict get $net nets]]
        set o ".subckt ${cell}_probe $ports\n"
        foreach l [dict get $net body] { append o $l \n }
        append o ".ends\n"
        return $o
    }

    # Node name usable in a deck: nets of extracted layouts may carry
    # characters that ngspice vectors dislike.
    proc nn {n} { return "n_[regsub -all {[^A-Za-z0-9_]} $n _]" }

    # Deck head: models, supplies, drivers, the probe instance. DI and CI are
    # the ideal sources' nodes: D = !DI, CLK = !CI.
    proc head {cell netfile corner title} {
        variable cload
        lassign [corner $corner] lib vdd temp
        set net [readnet $netfile $cell]
        foreach p {D CLK Q VDD VSS} {
            if {[lsearch -exact [dict get $net pins] $p] < 0} { error "$cell in $netfile has no pin $p" }
        }
        set d "* $title: $cell at $corner ($netfile)\n.lib cornerMOShv.lib $lib\n.temp $temp\n.option num_threads=1\n"
        append d [probe_subckt $net $cell]
        append d "VDD VDD 0 $vdd\nVSS VSS 0 0\n"
        append d "XDP D DI VDD VDD sg13_hv_pmos w=0.945u l=0.45u ng=1\n"
        append d "XDN D DI VSS VSS sg13_hv_nmos w=0.625u l=0.45u ng=1\n"
        append d "XCP CLK CI VDD VDD sg13_hv_pmos w=1.89u l=0.45u ng=2\n"
        append d "XCN CLK CI VSS VSS sg13_hv_nmos w=1.25u l=0.45u ng=2\n"
        append d "CL Q 0 $cload\n"
        set conn {}
        foreach p [dict get $net pins] { lappend conn $p }
        foreach n [dict get $net nets] { lappend conn [nn $n] }
        append d "X1 $conn ${cell}_probe\n"
        return [list $d $net $vdd]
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

    # ---- running -----------------------------------------------------------
    proc rundir {sub} {
        variable root
        set d [file join $root build flops $sub]
        file mkdir $d
        file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $d/.spiceinit
        return $d
    }

    # Run decks (list of {dir file}) up to N at once; returns list of logs.
    proc run_decks {decks {n 0}} {
        if {$n <= 0} { set n [exec nproc] }
        set ::env(OMP_NUM_THREADS) 1
        set ::env(PDK) ihp-sg13g2
        set chans {}
        set logs {}
        set i 0
        set pending {}
        foreach dk $decks { lappend pending $i; incr i }
        set ::flops::_left [llength $decks]
        set ::flops::_act 0
        set next 0
        while {$::flops::_left > 0} {
            while {$::flops::_act < $n && $next < [llength $decks]} {
                lassign [lindex $decks $next] dir f
                set ch [open |[list /bin/sh -c "cd '$dir' && exec ngspice -b '$f' > '$f.log' 2>&1"] r]
                fconfigure $ch -blocking 0
                fileevent $ch readable [list ::flops::_ev $ch]
                incr ::flops::_act; incr next
            }
            vwait ::flops::_tick
        }
        foreach dk $decks {
            lassign $dk dir f
            set fh [open $dir/$f.log]; lappend logs [read $fh]; close $fh
        }
        return $logs
    }
    proc _ev {ch} {
        read $ch
        if {![eof $ch]} return
        fconfigure $ch -blocking 1
        catch {close $ch}
        incr ::flops::_act -1; incr ::flops::_left -1
        set ::flops::_tick 1
    }

    proc writedeck {dir name text} {
        set fh [open $dir/$name w]; puts -nonewline $fh $text; close $fh
        return [list $dir $name]
    }

    # Collect "R key value..." lines of a log; error if the deck did not end.
    proc results {log what} {
        if {[string first "FLOPS_DONE" $log] < 0} {
            error "ngspice did not finish $what:\n[string range $log end-1500 end]"
        }
        set r {}
        foreach l [split $log \n] {
            if {[regexp {^R (\S+) (.*)$} [string trim $l] -> k v]} { dict set r $k $v }
        }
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
            append d "meas tran s$k find v(q) at=${ts}n\necho R s$k \$&s$k\n"
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $bits $vdd]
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
    # States: CLK level, D level, Q held. The four states of the issue write
    # Q = D with a rising edge (CLK=1: left high; CLK=0: then falls). The four
    # further states change D after the edge (Q = !D), still static.
    # Method: .tran writes the state (edge at 10 ns, CLK falls at 20 ns for
    # CLK=0 states, D changes at 25 ns for Q != D states), then from 35 ns a
    # +1 uA or -1 uA source into one node (alterparam loop, one node at a
    # time); node voltages at 60 ns must lie within margin*VDD of a rail.
    proc float_states {} {
        set s {}
        foreach clk {0 1} { foreach dv {0 1} { foreach eq {1 0} { lappend s [list $clk $dv $eq] } } }
        return $s
    }
    proc deck_float {cell netfile corner st} {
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
            set node [expr {$n eq "Q" ? "Q" : [nn $n]}]
            set lc [string tolower $node]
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
        append d ".tran 0.05n [format %.1f $tend]n\n.control\nset noaskquit\nrun\n$meas"
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $nodes $vdd]
    }
    # Returns {ok table-lines worst}
    proc check_float {log nodes vdd what} {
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
            if {$worst > $margin * $vdd} { set ok 0; set lvl "${lvl}!" }
            lappend cells $n [format "%s%.0fmV" $lvl [expr {$worst * 1000}]]
            incr i
        }
        return [list $ok $cells]
    }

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
            append d "meas tran mx_$nm max v(q) from=${a}n to=${b}n\nmeas tran mn_$nm min v(q) from=${a}n to=${b}n\n"
            append d "echo R mx_$nm \$&mx_$nm\necho R mn_$nm \$&mn_$nm\n"
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $vdd]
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
                append d "meas tran tc when v(clk)=$h rise=2\n"
                if {$dv} {
                    append d "meas tran tq when v(q)=$h rise=1 td=15n\n"
                } else {
                    append d "meas tran tq when v(q)=$h fall=1 td=15n\n"
                }
                append d "meas tran qe find v(q) at=39n\n"
                append d "let cq = tq - tc\necho R c${dv}_$i $o \$&cq \$&qe\ndestroy all\n"
                incr i
            }
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $offs $vdd]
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
                    lassign [deck_float $cell $netfile $c $st] d nodes vdd
                    lappend jobs [writedeck $dir fl_[join $st ""]_$c.sp $d]
                    lappend meta [list float $c $st $nodes $vdd]
                }
            }
            if {"transp" in $checks} {
                lassign [deck_transp $cell $netfile $c] d vdd
                lappend jobs [writedeck $dir tr_$c.sp $d]
                lappend meta [list transp $c "" "" $vdd]
            }
            if {"timing" in $checks && $c eq "tt"} {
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
                    float    { lassign [check_float $log $y $vdd $what] ok cells; dict lappend res float,$c [list $ok $x $cells] }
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
                    puts "# $cell floating-node table at $c (worst distance to a rail over base, +1 uA, -1 uA; ! = beyond margin)"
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
    # float verdict over the issue's four states (Q = D written by an edge);
    # the four states with D changed after the edge are reported as notes.
    proc float_split {res} {
        set ok 1; set why {}; set notes {}
        dict for {k v} $res {
            lassign [split $k ,] kd c
            if {$kd ne "float"} continue
            foreach e $v {
                if {[llength $e] < 3} { set ok 0; lappend why "$c [lindex $e 1]"; continue }
                lassign [lindex $e 1] ck dv eq
                set bad {}
                foreach {n x} [lindex $e 2] { if {[string match *!* $x]} { lappend bad "$n=$x" } }
                if {![llength $bad]} continue
                set s "$c CLK=$ck D=$dv Q=[expr {$eq ? $dv : !$dv}]: $bad"
                if {$eq} { set ok 0; lappend why $s } else { lappend notes $s }
            }
        }
        return [list $ok [join $why "; "] [join $notes "; "]]
    }


}
