# Characterization checks: tclsh tests/test_char.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# Checks lib/hs33_<corner>.lib for the corners in $CORNERS (default "tt_3p30V_25C ss_3p00V_125C");
# HATSEL_LIB_DIR overrides the folder. For each corner:
#   - OpenSTA reads it with no warning; liberty-parser (PyPI) parses it;
#   - chain_delay: the arrival OpenSTA computes through a chain of our cells
#     (tests/cases/char_chain.v) equals the chain simulated whole, within 10 %;
#   - every arc of every combinational cell (every output, input and
#     when-condition; an arc without a when at every side-input state that
#     sensitizes it) re-simulated at the table's corner point (largest slew,
#     largest load) and at an interior point (half-way between indices 3
#     and 4): delay and output slew, rise and fall, against the Liberty's
#     tables within 10 % (an arc with no when stands for several states: its
#     value must lie within 10 % of the range the states give);
#   - each input's rise/fall capacitance against the input charge of the
#     interior-point edges over VDD, within 10 %;
#   - leakage per input state (the when-groups) and the cell's mean, within
#     10 % (or 1e-7 nW, ten units of the Liberty's last digit), from a DC
#     operating point per state with its own supply.
# The bench (tests/resim.tcl) shares no code with the characterizer: one
# ngspice process per cell and corner, every point a separate instance of
# the extracted cell with its own ramp source and load in one transient.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/resim.tcl
# the cells left out of the Liberty on purpose (tcl/char.tcl not_characterized)
source tcl/char.tcl
set libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C ss_3p00V_125C"}]
resim::setup test_char
set work $resim::work
set tol 0.10
set ::nfail 0
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc spit {f t} { resim::spit $f $t }
proc sta_run {name script} {
    set f [file join $::work $name.tcl]
    spit $f "$script\nexit\n"
    set rc [catch {exec sta -no_init -no_splash -exit $f 2>@1} out]
    return [list $rc $out]
}
proc pct {x} { format %.1f [expr {$x * 100}] }

# ---- the deck of one combinational cell ------------------------------------
# Returns {deck items}: items describe each instance for the comparison.
proc cell_deck {lib cell ci} {
    set V [dict get $ci vdd]
    set pins [resim::pins $lib $cell]
    set ins {}; set outs {}
    dict for {p g} $pins {
        if {[hatsel::lib::attr $g direction] eq "input"} { lappend ins $p } elseif {[hatsel::lib::attr $g direction] eq "output"} { lappend outs $p }
    }
    set body ""; set ctl ""; set items {}; set k 0
    set r [expr {1.0 / ([dict get $ci hi] - [dict get $ci lo])}]
    set t0 0.2e-9; set wmax 0
    foreach o $outs {
        set fn [hatsel::lib::attr [dict get $pins $o] function]
        foreach tg [hatsel::lib::groups [dict get $pins $o] timing] {
            set in [hatsel::lib::attr $tg related_pin]
            set sense [hatsel::lib::attr $tg timing_sense]
            set w [hatsel::lib::attr $tg when]
            set tabs [dict create]
            foreach tn {cell_rise cell_fall rise_transition fall_transition} { dict set tabs $tn [resim::table $tg $tn] }
            set side [lsearch -all -inline -not -exact $ins $in]
            # the side-input states this group stands for
            set sts {}
            if {$w ne ""} { lappend sts [resim::when_state $w] } else {
                foreach s [resim::states $side] {
                    set y0 [resim::evalfn $fn [dict merge $s [list $in 0]]]
                    set y1 [resim::evalfn $fn [dict merge $s [list $in 1]]]
                    if {$y0 != $y1 && ($y1 > $y0) == ($sense eq "positive_unate")} { lappend sts $s }
                }
            }
            if {![llength $sts]} { error "$cell $in->$o: no side-input state sensitizes the arc" }
            foreach pt [resim::points [dict get $tabs cell_rise]] {
                lassign $pt tag slew load
                set T [expr {$slew * $r * 1e-9}]
                # window per edge: ramp plus a generous settling time (100 kohm x load:
                # a three-high pMOS stack at ss, hs33_nor3_1, needs more than 40)
                set W [expr {2 * $T + 4e-9 + 100e3 * $load * 1e-12}]
                set wmax [expr {max($wmax, $W)}]
                foreach s $sts {
                    incr k
                    set conn [dict create $in i$k $o o$k]
                    foreach p $side { dict set conn $p [expr {[dict get $s $p] ? "vdd" : 0}] }
                    foreach p $outs { if {$p ne $o} { dict set conn $p x${k}_$p } }
                    append body [resim::inst d$k $cell $conn] \n "cl$k o$k 0 [resim::g [expr {$load * 1e-12}]]\n"
                    lappend items [dict create k $k in $in out $o when $w state $s sense $sense tag $tag slew $slew load $load T $T tabs $tabs]
                }
            }
        }
    }
    # edges: every input rises at t0 and falls at t1 = t0 + wmax
    set t1 [expr {$t0 + $wmax}]; set tend [expr {$t1 + $wmax}]
    set vh [resim::g [expr {$V * [dict get $ci in]}]]
    set vo [resim::g [expr {$V * [dict get $ci out]}]]
    set vlo [resim::g [expr {$V * [dict get $ci lo]}]]; set vhi [resim::g [expr {$V * [dict get $ci hi]}]]
    foreach it $items {
        set k [dict get $it k]; set T [dict get $it T]
        append body [resim::pwl vi$k i$k $V $t0 $t1 $T]
        set pos [expr {[dict get $it sense] eq "positive_unate"}]
        foreach {e ie tstart tstop} [list 1 rise $t0 $t1 2 fall $t1 $tend] {
            set oe [expr {($ie eq "rise") == $pos ? "rise" : "fall"}]
            append ctl "meas tran d${e}_$k trig v(i$k) val=$vh $ie=1 targ v(o$k) val=$vo $oe=1 td=[resim::g $tstart]\n"
            lassign [expr {$oe eq "rise" ? [list $vlo $vhi] : [list $vhi $vlo]}] a b
            append ctl "meas tran s${e}_$k trig v(o$k) val=$a $oe=1 td=[resim::g $tstart] targ v(o$k) val=$b $oe=1 td=[resim::g $tstart]\n"
            append ctl "meas tran q${e}_$k integ i(vi$k) from=[resim::g $tstart] to=[resim::g $tstop]\n"
            append ctl "meas tran e${e}_$k find v(o$k) at=[resim::g [expr {$tstop - 1e-12}]]\n"
        }
    }
    # leakage: one instance per input state, each on a supply of its own
    set leak {}
    foreach s [resim::states $ins] {
        incr k
        set conn [dict create VDD vl$k]
        foreach p $ins { dict set conn $p [expr {[dict get $s $p] ? "vdd" : 0}] }
        foreach p $outs { dict set conn $p x${k}_$p }
        append body "vsl$k vl$k 0 [resim::g $V]\n" [resim::inst d$k $cell $conn] \n
        lappend leak [list $k $s]
    }
    set tmin [lindex [lsort -real [lmap it $items {dict get $it T}]] 0]
    set tmax [resim::g [expr {$tmin eq "" ? 20e-12 : min(20e-12, max(2e-12, $tmin / 4.0))}]]
    set d [resim::head [list $cell] $ci "$cell at [dict get $ci model]"]
    append d $body ".control\nset num_threads=1\noption noinit\nop\n"
    foreach l $leak { append d "print -i(vsl[lindex $l 0])\n" }
    if {[llength $items]} { append d "tran $tmax [resim::g $tend] 0 $tmax\n$ctl" }
    append d ".endc\n.end\n"
    return [list $d $items $leak]
}

# leakage off: beyond 10 % and beyond 1e-7 nW (ten units of the Liberty's
# last printed digit, %.8f nW: a tie cell's leakage is a few fW of solver
# noise, printed as 0.00000000)
proc leak_off {sim lib} { expr {abs($lib - $sim) > max($::tol * abs($sim), 1e-7)} }

# ---- comparison of one cell --------------------------------------------------
proc check_cell {lib cell corner ci items leak log} {
    global tol
    set v [resim::values $log]
    set V [dict get $ci vdd]
    # print lines of the op: "-i(vslK) = x"
    set lk [dict create]
    foreach {- kk x} [regexp -all -inline -line {^-i\(vsl(\d+)\)\s*=\s*([-+0-9.eE]+)} $log] { dict set lk $kk $x }
    # arcs: group items by (in, out, when, point)
    set groups [dict create]
    foreach it $items { dict lappend groups [list [dict get $it in] [dict get $it out] [dict get $it when] [dict get $it tag]] $it }
    set qin [dict create]
    dict for {key its} $groups {
        lassign $key in o w tag
        set name sim_${cell}_${in}[expr {$w ne "" ? "_[string map {& _ ! n} $w]" : ""}]_${tag}_$corner
        set it0 [lindex $its 0]
        set slew [dict get $it0 slew]; set load [dict get $it0 load]; set tabs [dict get $it0 tabs]
        set pos [expr {[dict get $it0 sense] eq "positive_unate"}]
        set sims [dict create]; set bad {}
        foreach it $its {
            set k [dict get $it k]
            foreach e {1 2} {
                set oe [expr {($e == 1) == $pos ? "rise" : "fall"}]
                foreach m {d s q e} { if {![dict exists $v $m${e}_$k]} { lappend bad "no measure $m${e}_$k (ngspice: [string range [string trim $log] end-200 end])" } }
                if {[llength $bad]} break
                set target [expr {$oe eq "rise" ? $V : 0.0}]
                if {abs([dict get $v e${e}_$k] - $target) > 0.02 * $V} { lappend bad "output did not settle after the $oe edge" }
                dict lappend sims ${oe}_delay [expr {[dict get $v d${e}_$k] * 1e9}]
                dict lappend sims ${oe}_slew [expr {[dict get $v s${e}_$k] * 1e9}]
                if {$tag eq "interior"} {
                    dict lappend qin $in,[expr {$e == 1 ? "rise" : "fall"}] [expr {abs([dict get $v q${e}_$k]) / $V * 1e12}]
                }
            }
        }
        if {[llength $bad]} { fail $name [join [lsort -unique $bad] "; "]; continue }
        set msg {}; set off {}
        foreach {q tn} {rise_delay cell_rise fall_delay cell_fall rise_slew rise_transition fall_slew fall_transition} {
            set l [resim::at [dict get $tabs $tn] $slew $load]
            set xs [lsort -real [dict get $sims $q]]
            set lo [lindex $xs 0]; set hi [lindex $xs end]
            set err [expr {$l < $lo ? [resim::rel $lo $l] : ($l > $hi ? [resim::rel $hi $l] : 0.0)}]
            lappend msg [format "%s sim %s lib %.5f (%s %%)" $q [join [lmap x [lsort -unique $xs] {format %.5f $x}] /] $l [pct $err]]
            if {$err > $tol} { lappend off $q }
        }
        set what [format "%s->%s at %.3f ns, %.4f pF, %d state(s): %s" $in $o $slew $load [llength $its] [join $msg {; }]]
        if {[llength $off]} { fail $name "$what -- beyond [pct $tol] %: $off" } else { pass $name $what }
    }
    # input capacitance
    set pins [resim::pins $lib $cell]
    foreach key [lsort [dict keys $qin]] {
        lassign [split $key ,] in e
        set c [expr {[tcl::mathop::+ {*}[dict get $qin $key]] / [llength [dict get $qin $key]]}]
        set l [hatsel::lib::attr [dict get $pins $in] ${e}_capacitance]
        if {$l eq ""} { set l [hatsel::lib::attr [dict get $pins $in] capacitance] }
        set err [resim::rel $c $l]
        set n simcap_${cell}_${in}_${e}_$corner
        set what [format "sim %.6f pF (input charge / VDD), lib %.6f pF (%s %%)" $c $l [pct $err]]
        if {$err > $tol} { fail $n "$what -- beyond [pct $tol] %" } else { pass $n $what }
    }
    # leakage (nW), per state and the mean
    set body [hatsel::lib::cell $lib $cell]
    set lw [dict create]
    foreach g [hatsel::lib::groups $body leakage_power] { dict set lw [hatsel::lib::attr $g when] [hatsel::lib::attr $g value] }
    set sum 0.0; set bad {}; set n 0
    foreach l $leak {
        lassign $l kk s
        if {![dict exists $lk $kk]} { lappend bad "no operating point for state $s"; continue }
        set pw [expr {[dict get $lk $kk] * $V * 1e9}]
        set sum [expr {$sum + $pw}]; incr n
        set w [join [lmap {pin x} $s {expr {$x ? $pin : "!$pin"}}] &]
        # a cell with no input (tie) has only cell_leakage_power
        if {$w eq "" && ![dict size $lw]} continue
        if {![dict exists $lw $w]} { lappend bad "no leakage_power when \"$w\""; continue }
        set err [resim::rel $pw [dict get $lw $w]]
        if {[leak_off $pw [dict get $lw $w]]} { lappend bad [format "%s sim %.3g lib %.3g nW (%s %%)" $w $pw [dict get $lw $w] [pct $err]] }
    }
    set mean [expr {$n ? $sum / $n : 0}]
    set cl [hatsel::lib::attr $body cell_leakage_power]
    if {$cl eq "" || [leak_off $mean $cl]} { lappend bad [format "mean sim %.3g lib %s nW" $mean $cl] }
    set name simleak_${cell}_$corner
    if {[llength $bad]} { fail $name [join $bad "; "] } else { pass $name [format "%d states within %s %%, mean sim %.3g nW lib %.3g nW" $n [pct $tol] $mean $cl] }
}

source tests/char_chain.tcl
foreach corner $corners {
    set lib [file normalize [file join $libdir hs33_$corner.lib]]
    if {![file readable $lib]} { fail lib_exists_$corner "no $lib (make lib)"; continue }
    lassign [sta_run read_$corner "read_liberty $lib"] rc out
    if {$rc || [regexp -nocase {warning|error} $out]} { fail sta_read_$corner [string trim $out] } else { pass sta_read_$corner }
    set py "import sys\nfrom liberty.parser import parse_liberty\nlib = parse_liberty(open(sys.argv\[1\]).read())\nprint(len(lib.get_groups('cell')))"
    if {[catch {exec python3 -c $py $lib 2>@1} out]} { fail liberty_parser_$corner [lindex [split [string trim $out] \n] end] } else { pass liberty_parser_$corner "$out cells" }
    if {[catch {resim::corner $lib} ci]} { fail corner_$corner $ci; continue }
    # the cells: every registered cell in the Liberty without a flip-flop
    # group that has timing or leakage
    set decks {}; set meta [dict create]; set cells {}
    foreach cell [hatsel::all_cells] {
        set body [hatsel::lib::cell $lib $cell]
        if {$body eq ""} {
            # left out of the Liberty on purpose (tcl/char.tcl not_characterized)
            if {[dict exists $::hatsel::char::not_characterized $cell]} { puts "# $cell: not in $lib (its characterization fails: docs/char.md)"; continue }
            fail sim_${cell}_$corner "not in $lib"; continue
        }
        if {[llength [hatsel::lib::groups $body ff]] || [hatsel::lib::attr $body cell_leakage_power] eq ""} continue
        # the latch, the clock gate and the antenna have their own
        # re-simulation by another bench (tests/test_latchlib.tcl)
        if {[llength [hatsel::lib::groups $body latch]] || [llength [hatsel::lib::groups $body statetable]] || [hatsel::lib::attr $body antenna_diode_type] ne ""} {
            puts "# $cell: latch, clock gate or antenna: re-simulated by tests/test_latchlib.tcl"; continue
        }
        lappend cells $cell
        if {[catch {cell_deck $lib $cell $ci} r]} { fail sim_${cell}_$corner $r; continue }
        set f [file join $work ${cell}_$corner.sp]
        spit $f [lindex $r 0]
        lappend decks $f; dict set meta $f [list $cell {*}[lrange $r 1 end]]
    }
    if {![llength $cells]} { fail sim_$corner "no combinational cell in $lib" }
    lappend decks {*}[chain_decks $lib $corner $ci]
    set logs [resim::run $decks]
    dict for {f m} $meta {
        lassign $m cell items leak
        if {[catch {check_cell $lib $cell $corner $ci $items $leak [dict get $logs $f]} err]} { fail sim_${cell}_$corner $err }
    }
    chain_check $lib $corner $ci $logs
}
source tests/char_badinput.tcl
exit [expr {$::nfail ? 1 : 0}]
