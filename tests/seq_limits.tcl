# Limit guards of tests/test_seq.tcl (issue 28; sourced, uses its compare,
# pin_checks, flop_tables, slurp and pass/fail). At one flop and corner
# (hs33_dff17, ss_3p00V_125C: large values), damaged copies of the Liberty
# with one number placed from the limits docs/char.md states
# (resim::stated), never from this test's own constants (::tol,
# seqb::margin, the 1.12 / 1.08 push-outs of compare): just past a limit on
# either side the test's own comparison must FAIL that one line while the
# other lines of the same comparison PASS; just inside it must PASS. A test
# whose constant moved away from the stated limit makes a guard FAIL.
#   delay, slew, capacitance, leakage: x(1 +- 1.1 limit) must FAIL,
#     x(1 +- 0.9 limit) must PASS (limit: the stated one, or its floor where
#     larger), re-judged against the main run's simulated values (no new
#     simulation: these values do not depend on the Liberty's);
#   setup_hold, capture_pushout, miss_pushout: a search of its own (the
#     bench's instance and stimulus, seqb::con_inst) finds the setup times
#     where the push-out is 1.1 and 0.9 x the stated capture_pushout and
#     miss_pushout; damaged setup values put the test's plus trial (value +
#     the stated margin) or minus trial (value - it) there, and the test's
#     own deck (seqb::deck) and judge (compare) run on them.
namespace eval lim {
    variable cell hs33_dff17; variable corner ss_3p00V_125C
    variable text ""
}
# STATED's allowed difference at value X: the limit x |X| or the floor
proc lim::allowed {gate x} {
    set s [resim::stated $gate]
    expr {max([dict get $s limit] * abs($x), [dict get $s floor])}
}
# a damaged copy of LIB: one number set (resim::lib_set), in $::work
proc lim::copy {lib cell tag marks n x} {
    variable text
    if {$text eq ""} { set text [slurp $lib] }
    set f $::work/limit_$tag.lib
    resim::spit $f [resim::lib_set $text $cell $marks $n $x]
    return $f
}
# the pass/fail lines SCRIPT prints, as {name ok message}, neither printed
# nor counted
proc lim::quiet {script} {
    rename ::pass ::lim_pass; rename ::fail ::lim_fail
    set ::lim_lines {}
    proc ::pass {n {why ""}} { lappend ::lim_lines [list $n 1 $why] }
    proc ::fail {n why} { lappend ::lim_lines [list $n 0 $why] }
    set rc [catch {uplevel 1 $script} r]
    rename ::pass {}; rename ::fail {}
    rename ::lim_pass ::pass; rename ::lim_fail ::fail
    if {$rc} { error $r }
    return $::lim_lines
}
# Guard G: LINES (the test's verdicts on the damaged copy, of one
# comparison) must have TARGET ok = EXPECT and every other line ok.
proc lim::judge {g expect lines target what} {
    set t [lsearch -inline -exact -index 0 $lines $target]
    if {$t eq ""} { fail $g "$what: the test printed no line $target"; return }
    set bad {}
    foreach l $lines { if {[lindex $l 0] ne $target && ![lindex $l 1]} { lappend bad [lindex $l 0] } }
    set said [expr {[lindex $t 1] ? "PASS" : "FAIL"}]
    set msg [format "%s -> %s, stated: %s; %d other lines of the comparison %s (test: %s)" $what $said \
        [expr {$expect ? "PASS" : "FAIL"}] [expr {[llength $lines] - 1}] \
        [expr {[llength $bad] ? "not all PASS: [join $bad {, }]" : "PASS"}] [lindex $t 2]]
    if {[lindex $t 1] == $expect && ![llength $bad]} { pass $g $msg } else { fail $g $msg }
}
# the four damaged values around simulated X for GATE: {factor expect value}
# (past the allowed difference by a tenth of it: FAIL; inside by a tenth: PASS)
proc lim::around {gate x} {
    set a [allowed $gate $x]
    lmap {f e} {1.1 0 -1.1 0 0.9 1 -0.9 1} { list $f $e [expr {$x + $f * $a}] }
}
proc lim::name {gate x y e} { format "limit_%s_flop_x%.2f_%s" $gate [expr {$y / $x}] [expr {$e ? "passes" : "fails"}] }

# ---- delay, slew, capacitance, leakage: the main run's simulated values --
proc lim::direct {lib cell corner pins items v ci} {
    set V [dict get $ci vdd]
    # clock-to-Q and slew at the slow-CLK, light-load point: a table entry
    # of its own (the last row's first), outside the interior point's cells
    foreach it $items {
        if {[dict get $it kind] eq "cq" && [dict get $it tag] eq "slowlight"} { set sl $it }
        if {[dict get $it kind] eq "cq" && [dict get $it tag] eq "interior"} { set in $it }
    }
    set k [dict get $sl k]
    lassign [dict get [flop_tables $lib $cell $pins] cell_rise] i1 i2
    set n [expr {([llength $i1] - 1) * [llength $i2]}]
    foreach {gate tn m q} {delay cell_rise cqr cq_rise slew fall_transition slf slew_fall} {
        set x [expr {[dict get $v ${m}_$k] * 1e9}]
        foreach d [around $gate $x] {
            lassign $d f e y
            set g [name $gate $x $y $e]
            if {[catch {
                set dl [copy $lib $cell $g [list "pin ([dict get $pins q])" "timing_type : rising_edge;" "$tn ("] $n $y]
                set lines [lsearch -all -inline -regexp -index 0 [compare $dl $cell $corner $pins $items $v $ci] "^seq_${cell}_(cq|slew)_"]
                judge $g $e $lines seq_${cell}_${q}_slowlight_$corner [format "%s CLK->Q %s at CLK slew %.3f ns, %.4f pF: sim %.5f ns, damaged lib %.5f ns" \
                    $cell $tn [dict get $sl slew] [dict get $sl load] $x $y]
            } err]} { fail $g $err }
        }
    }
    # capacitance: D's rise value against the range of its states; CLK's
    # rise_capacitance_range ends (the value stays inside them)
    set k [dict get $in k]
    foreach {pn pre} [list [dict get $pins d] qdr [dict get $pins clk] qckr] {
        set cs {}
        dict for {key x} $v { if {[regexp "^${pre}\[0-9a-z\]*_$k\$" $key]} { lappend cs [expr {abs($x) / $V * 1e12}] } }
        dict set st $pn [lsort -real $cs]
    }
    set dp [dict get $pins d]; set cp [dict get $pins clk]
    # D's value above its highest state and below its lowest; CLK's range
    # max below its highest state, its min above its lowest
    foreach {pn what marks n x sides} [list \
            $dp "" [list "pin ($dp)" "rise_capacitance :"] 0 [lindex [dict get $st $dp] end] {1.1 0.9} \
            $dp "" [list "pin ($dp)" "rise_capacitance :"] 0 [lindex [dict get $st $dp] 0] {-1.1 -0.9} \
            $cp _range_max [list "pin ($cp)" "rise_capacitance_range"] 1 [lindex [dict get $st $cp] end] {-1.1 -0.9} \
            $cp _range_min [list "pin ($cp)" "rise_capacitance_range"] 0 [lindex [dict get $st $cp] 0] {1.1 0.9}] {
        foreach d [around capacitance $x] {
            lassign $d f e y
            if {$f ni $sides} continue
            set g [name capacitance$what $x $y $e]
            if {[catch {
                set dl [copy $lib $cell $g $marks $n $y]
                set lines [lsearch -all -inline -glob -index 0 [quiet { pin_checks $dl $cell $corner $pins $items $v $ci }] simcap_${cell}_*]
                judge $g $e $lines simcap_${cell}_${pn}_rise_$corner [format "%s %s rise_capacitance%s: states %s pF, damaged lib %.6f pF" \
                    $cell $pn [string map {_range_ "_range "} $what] [join [lmap c [dict get $st $pn] {format %.6f $c}] /] $y]
            } err]} { fail $g $err }
        }
    }
    # leakage: the first state's value and the cell's mean; one line holds
    # every state, so the FAIL must name the damaged one alone
    set body [hatsel::lib::cell $lib $cell]
    set w [hatsel::lib::attr [lindex [hatsel::lib::groups $body leakage_power] 0] when]
    set sum 0.0; set nst 0
    foreach it $items {
        if {[dict get $it kind] ne "leak"} continue
        set pw [expr {-[dict get $v lk_[dict get $it k]] * $V * 1e9}]
        set sum [expr {$sum + $pw}]; incr nst
        if {[dict get $it state] eq [resim::when_state $w]} { set x1 $pw }
    }
    foreach {what marks x} [list $w [list "when : \"$w\";"] $x1 mean {"cell_leakage_power :"} [expr {$sum / $nst}]] {
        foreach d [around leakage $x] {
            lassign $d f e y
            set g [name leakage[expr {$what eq "mean" ? "_mean" : ""}] $x $y $e]
            if {[catch {
                set dl [copy $lib $cell $g $marks 0 $y]
                set l [lsearch -inline -exact -index 0 [quiet { pin_checks $dl $cell $corner $pins $items $v $ci }] simleak_${cell}_$corner]
                set ents [split [lindex $l 2] ";"]
                # past: one FAIL naming the damaged entry alone; inside: PASS
                set ok [expr {$e ? [lindex $l 1] == 1 : [lindex $l 1] == 0 && [llength $ents] == 1 && [string match "$what sim*" [string trim [lindex $ents 0]]]}]
                set msg [format "%s leakage %s: sim %.5g nW, damaged lib %.5g nW -> %s, stated: %s (test: %s)" $cell $what $x $y \
                    [expr {[lindex $l 1] ? "PASS" : "FAIL"}] [expr {$e ? "PASS" : "FAIL of this entry alone"}] [lindex $l 2]]
                if {$ok} { pass $g $msg } else { fail $g $msg }
            } err]} { fail $g $err }
        }
    }
}

# ---- setup_hold, capture_pushout, miss_pushout: new simulations ----------
# Push-outs of setup times SS (ns) at one point: ref capture + a trial each,
# one deck, judged as the stated criteria read them (a capture: Q within 10
# % of the rail at the end). -> list of {s P} (P "inf": no capture)
proc lim::pushouts {cell pins ci dslew cslew ss tag} {
    set V [dict get $ci vdd]
    set body ""; set ctl ""; set tend 0; set k 0
    foreach s [concat ref $ss] {
        incr k
        lassign [seqb::con_inst $cell $pins $ci setup 1 $dslew $cslew [expr {$s eq "ref" ? "ref" : "trial"}] \
            [expr {$s eq "ref" ? 0 : $s * 1e-9}] $k] b c end
        append body $b; append ctl $c; set tend [expr {max($tend, $end)}]
    }
    set f $::work/limit_search_$tag.sp
    resim::spit $f "[resim::head [list $cell] $ci "$cell setup push-out search"]$body.control\nset num_threads=1\noption noinit\ntran 40p [resim::g $tend] 0 40p\n$ctl.endc\n.end\n"
    set v [resim::values [dict get [resim::run [list $f]] $f]]
    if {![dict exists $v cq_1]} { error "the search's reference capture failed" }
    set out {}
    set k 1
    foreach s $ss {
        incr k
        if {[dict exists $v cq_$k] && [dict exists $v qe_$k] && abs([dict get $v qe_$k] - $V) <= 0.1 * $V} {
            lappend out [list $s [expr {[dict get $v cq_$k] / [dict get $v cq_1] - 1}]]
        } else { lappend out [list $s inf] }
    }
    return $out
}
# The setup time where the push-out is P, from SAMPLES {s P} (P falls as s
# grows; at least two): between the last sample at or above P and the next, linear in
# ln P (the midpoint next to a missed capture). -> {s resolved}: resolved
# when the two are within 3 points of push-out, one is within 0.2 points of
# P, or they are 2 ps apart. Unresolved, the next trial keeps a tenth of
# the interval from either end (the estimate of a curved P creeps up on
# one end otherwise).
proc lim::estimate {samples p} {
    set samples [lsort -real -index 0 $samples]
    set i -1
    for {set j 0} {$j < [llength $samples]} {incr j} { if {[lindex $samples $j 1] eq "inf" || [lindex $samples $j 1] >= $p} { set i $j } }
    # P outside the samples: half their span further out
    set s0 [lindex $samples 0 0]; set s1 [lindex $samples end 0]
    if {$i < 0} { return [list [expr {$s0 - ($s1 - $s0) / 2}] 0] }
    if {$i == [llength $samples] - 1} { return [list [expr {$s1 + ($s1 - $s0) / 2}] 0] }
    lassign [lindex $samples $i] sa pa; lassign [lindex $samples [expr {$i + 1}]] sb pb
    set w [expr {$sb - $sa}]
    if {$pa eq "inf" || $pb <= 0} { return [list [expr {$sa + $w / 2}] [expr {$w <= 0.002}]] }
    set s [expr {$sa + $w * (log($pa) - log($p)) / (log($pa) - log($pb))}]
    if {$pa - $pb <= 0.03 || $pa - $p <= 0.002 || $p - $pb <= 0.002 || $w <= 0.002} { return [list $s 1] }
    return [list [expr {min(max($s, $sa + $w / 10), $sb - $w / 10)}] 0]
}
# v with v + SIGN x the stated margin of v = S (monotone in v: bisection)
proc lim::solve {s sign} {
    set a [expr {$s - 10.0}]; set b [expr {$s + 10.0}]
    for {set i 0} {$i < 80} {incr i} {
        set c [expr {($a + $b) / 2}]
        if {$c + $sign * [allowed setup_hold $c] < $s} { set a $c } else { set b $c }
    }
    return [expr {($a + $b) / 2}]
}
proc lim::setup_hold {lib cell corner pins ci} {
    set gs {limit_setup_hold_low_fails limit_setup_hold_low_passes limit_setup_hold_high_passes limit_setup_hold_high_fails}
    if {[catch {
        # setup, D rising, at the slow-D, fast-CLK point: a table entry of
        # its own (last row, first column), outside the interior point's
        set tab [dict get [flop_tables $lib $cell $pins] setup_rise]
        lassign $tab i1 i2
        set dslew [lindex $i1 end]; set cslew [lindex $i2 0]; set n [expr {([llength $i1] - 1) * [llength $i2]}]
        set v0 [resim::at $tab $dslew $cslew]; set m0 [allowed setup_hold $v0]
        set pc [dict get [resim::stated capture_pushout] limit]; set pm [dict get [resim::stated miss_pushout] limit]
        # the push-outs: past the capture limit by a tenth of it, inside it,
        # inside the miss limit, past it
        set want [list [expr {1.1 * $pc}] [expr {0.9 * $pc}] [expr {1.1 * $pm}] [expr {0.9 * $pm}]]
        set samples {}; set try [lmap i {0 1 2 3 4 5} {expr {$v0 - $m0 + 2 * $m0 * $i / 5.0}}]
        for {set r 0} {[llength $try]} {incr r} {
            if {$r == 5} { error "the search did not close in on the push-outs in 5 rounds (samples: $samples)" }
            lappend samples {*}[pushouts $cell $pins $ci $dslew $cslew $try $r]
            set try [lsort -unique -real [lmap p $want {lassign [estimate $samples $p] s ok; if {$ok} continue; set s}]]
        }
        set xs [lmap p $want {lindex [estimate $samples $p] 0}]
        # damaged values: the test's plus trial (value + margin) at the
        # first two, its minus trial (value - margin) at the last two
        set decks {}; set dd [dict create]
        foreach g $gs p $want x $xs sign {1 1 -1 -1} e {0 1 1 0} {
            set y [solve $x $sign]
            set dl [copy $lib $cell $g [list "pin ([dict get $pins d])" "timing_type : setup_rising;" "rise_constraint ("] $n $y]
            # the test's own path: tables from the damaged file, its deck
            set tabs [flop_tables $dl $cell $pins]
            lassign [seqb::deck $dl $cell $pins $ci [dict get $tabs cell_rise] [list setup rise [dict get $tabs setup_rise]] {}] d l items
            resim::spit $::work/$g.sp [lindex $d 1]
            lappend decks $::work/$g.sp
            dict set dd $g [list $dl $items $p $x $y $sign $e]
        }
        set logs [resim::run $decks]
        dict for {g x} $dd {
            lassign $x dl items p s y sign e
            set lines [lsearch -all -inline -glob -index 0 [compare $dl $cell $corner $pins $items [resim::values [dict get $logs $::work/$g.sp]] $ci] \
                seq_${cell}_setup_rise_*]
            judge $g $e $lines seq_${cell}_setup_rise_slowlight_$corner [format \
                "%s setup rise at D slew %.3f, CLK slew %.3f ns: push-out %s %% (stated capture %s %%, miss %s %%) at %.4f ns (%d search trials), damaged lib %.5f ns %s stated margin %.5f" \
                $cell $dslew $cslew [pct $p] [pct $pc] [pct $pm] $s [llength $samples] $y [expr {$sign > 0 ? "+" : "-"}] [allowed setup_hold $y]]
        }
    } err]} { foreach g $gs { fail $g $err } }
}
