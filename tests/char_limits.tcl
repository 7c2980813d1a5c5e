# Limit guards of test_char (issue 28; sourced by tests/test_char.tcl, run
# at the first corner). Each gate's stated limit comes from docs/char.md
# "Limits of the checks" (resim::stated), never from this test's own
# constants (::tol, ::delay_floor, leak_off's 1e-7): a damaged copy of the
# Liberty puts one number 1.1 x the limit past the simulated value on each
# side (must FAIL) and 0.9 x the limit inside it (must PASS); the test's own
# comparison (cell_deck on the copy for its tables, check_cell, chain_check)
# judges it against what the main run simulated (no new simulation), and
# every other line of the same comparison must still PASS. Lines
# limit_<gate>_<variant>:
#   delay, slew   hs33_a21oi_1's arc with the most sensitizing states (no
#                 when: the + side from the states' highest value, the -
#                 side from their lowest) at the table's corner point;
#   delay_floor   the delay of the run nearest 0 (where 10 % is below the
#                 2 ps floor) at +-1.1 / +-0.9 floors;
#   capacitance   that arc's input, rise_capacitance;
#   leakage       its highest-leakage state, and its cell_leakage_power
#                 (the mean); leakage_floor: the cell whose leakage is
#                 nearest 0 (a tie cell) at +-1.1 / +-0.9 x 1e-7 nW;
#   chain_delay   the delay tables of the y-rise path of the chain
#                 (tests/cases/char_chain.v) scaled so that OpenSTA's
#                 arrival lands at the simulated one x (1 +- 1.1 / 0.9
#                 limit); the y-fall edge must still PASS.
# Only cells (and the chain) whose own lines PASS in the main run are
# guarded: a FAIL there makes the run red already, and a guard could not
# tell its damage from that one. A cell left out by RESIM_CELLS
# (checks/mutate_lib.tcl) is not guarded; with RESIM_CELLS a missing floor
# case is a note, in a full run a FAIL.
set limit_cell hs33_a21oi_1

# Run SCRIPT in the caller with pass/fail captured instead of printed (the
# damaged copies' FAILs are not this test's): {result {{PASS|FAIL name why} ...}}
proc limit_quietly {script} {
    rename ::pass ::limit_pass0; rename ::fail ::limit_fail0
    set ::heard {}
    proc ::pass {n {why ""}} { lappend ::heard [list PASS $n $why] }
    proc ::fail {n why} { lappend ::heard [list FAIL $n $why] }
    set rc [catch {uplevel 1 $script} res opts]
    rename ::pass {}; rename ::fail {}
    rename ::limit_pass0 ::pass; rename ::limit_fail0 ::fail
    if {$rc == 1} { return -options $opts $res }
    return [list $res $::heard]
}
# The four damaged values around the simulated range LO..HI for a limit
# LIM: relative (x) or, with ABS, in the units of LO/HI:
# {variant value verdict ...}, variant e.g. x1.11 or +2.2ps.
proc limit_variants {lim lo hi {abs 0} {unit ""}} {
    set out {}
    foreach {s f want} {+ 1.1 FAIL + 0.9 PASS - 1.1 FAIL - 0.9 PASS} {
        set ref [expr {$s eq "+" ? $hi : $lo}]
        set d [expr {$abs ? $f * $lim : $f * $lim * abs($ref)}]
        set x [expr {$s eq "+" ? $ref + $d : $ref - $d}]
        set v [expr {$abs ? [format %s%.3g%s $s [expr {$f * $lim * ($unit eq "ps" ? 1000 : 1)}] $unit] : [format x%.4g [expr {$s eq "+" ? 1 + $f * $lim : 1 - $f * $lim}]]}]
        lappend out $v $x $want
    }
    return $out
}
# Judge the captured lines HEARD of a damaged copy: line LINE must give
# WANT (a FAIL whose why matches the regexp RE, i.e. names the damaged item
# alone), every other line PASS. Prints limit line NAME.
proc limit_verdict {name heard line want re desc} {
    set got ""; set why ""; set others 0; set bad {}
    foreach h $heard {
        lassign $h v n w
        if {$n eq $line} { set got $v; set why $w } elseif {$v eq "PASS"} { incr others } else { lappend bad "$n: $w" }
    }
    if {$got eq ""} { fail $name "$desc: no line $line"
    } elseif {$got ne $want} { fail $name "$desc -> $line $got, the stated limit wants $want[expr {$why ne "" ? " ($why)" : ""}]"
    } elseif {$got eq "FAIL" && ![regexp $re $why]} { fail $name "$desc -> $line FAILs, but not for the damaged value alone: $why"
    } elseif {[llength $bad]} { fail $name "$desc -> $line $got as stated, but other lines FAIL: [join $bad {; }]"
    } else { pass $name "$desc -> $line $got as stated[expr {$others ? "; $others other line(s) of the comparison PASS" : ""}]" }
}
# One damaged Liberty text T of CELL: written to $work/NAME.lib, CELL's
# items rebuilt from it by cell_deck (no simulation; the test points must
# be the simulated ones), judged by check_cell against the main run's LOG.
proc limit_cell_try {name t cell corner ci items leak log line want re desc} {
    set f [file join $::work $name.lib]
    spit $f $t
    set items2 [lindex [cell_deck $f $cell $ci] 1]
    if {[lmap it $items2 {dict remove $it tabs}] ne [lmap it $items {dict remove $it tabs}]} {
        fail $name "$desc: the damaged copy gives other test points than the simulated deck"; return
    }
    lassign [limit_quietly {check_cell $f $cell $corner $ci $items2 $leak $log}] - heard
    limit_verdict $name $heard $line $want $re $desc
}
proc limit_rx {s} { regsub -all {[][\\.*+?(){}|^$]} $s {\\&} }
proc limit_num {x} { format %.5g $x }

# The guards on the first corner's run: LIB (path), RUN the cells checked,
# CELLS those whose lines all PASS: dict cell -> {items leak log}, LOGS the
# run's logs, CHAIN what chain_check returned.
proc limit_guards {lib corner ci run cells logs chain} {
    global limit_cell only
    set h [open $lib]; set t [read $h]; close $h
    # ---- delay and slew: the arc with the most states, the corner point
    if {![dict exists $cells $limit_cell]} {
        puts "# limit guards of $limit_cell: not run, [expr {$limit_cell in $run ? "its lines FAIL above" : "not in this run (RESIM_CELLS)"}]"
    } else {
        lassign [dict get $cells $limit_cell] items leak log
        set cell $limit_cell
        set S [cell_sims $ci $items $leak $log]
        set best ""
        dict for {key a} [dict get $S arcs] {
            if {[lindex $key 3] eq "corner" && [lindex $key 2] eq "" && ($best eq "" || [llength [dict get $a its]] > [llength [dict get $S arcs $best its]])} { set best $key }
        }
        lassign $best in o w tag
        set a [dict get $S arcs $best]
        set it0 [lindex [dict get $a its] 0]
        set line sim_${cell}_${in}_${tag}_$corner
        foreach {gate q tn} {delay rise_delay cell_rise slew rise_slew rise_transition} {
            set lim [dict get [resim::stated $gate] limit]
            lassign [dict get $it0 tabs $tn] i1 i2
            set n [expr {[llength $i1] * [llength $i2] - 1}]
            lassign [range_err [dict get $a sims $q] 0] lo hi
            # the limit, not the floor, must decide at this point
            if {0.9 * $lim * min(abs($lo), abs($hi)) <= [dict get [resim::stated $gate] floor]} {
                fail limit_$gate "$cell $in->$o $tn at the corner point: [limit_num $lo]..[limit_num $hi] ns, within the floor's reach"; continue
            }
            foreach {v x want} [limit_variants $lim $lo $hi] {
                set desc [format "%s %s->%s %s at %g ns/%g pF, %d state(s): sim %s..%s ns, damaged lib %s" $cell $in $o $tn \
                    [dict get $it0 slew] [dict get $it0 load] [llength [dict get $a its]] [limit_num $lo] [limit_num $hi] [limit_num $x]]
                limit_cell_try limit_${gate}_${v}_[dict get {FAIL fails PASS passes} $want] [resim::lib_set $t $cell [list "pin ($o)" "related_pin : \"$in\";" "$tn ("] $n $x] \
                    $cell $corner $ci $items $leak $log $line $want ": $q\$" $desc
            }
        }
        # ---- capacitance: that input's rise_capacitance
        set lim [dict get [resim::stated capacitance] limit]
        set c [dict get $S cap $in,rise]
        foreach {v x want} [limit_variants $lim $c $c] {
            limit_cell_try limit_capacitance_${v}_[dict get {FAIL fails PASS passes} $want] [resim::lib_set $t $cell [list "pin ($in)" "rise_capacitance :"] 0 $x] \
                $cell $corner $ci $items $leak $log simcap_${cell}_${in}_rise_$corner $want . \
                [format "%s %s rise_capacitance: sim %s pF, damaged lib %s" $cell $in [limit_num $c] [limit_num $x]]
        }
        # ---- leakage: the state leaking most, then the mean
        set lim [dict get [resim::stated leakage] limit]
        set top ""; set sum 0.0
        foreach l [dict get $S leak] {
            lassign $l s pw
            set sum [expr {$sum + $pw}]
            if {$top eq "" || $pw > [lindex $top 1]} { set top [list [join [lmap {p x} $s {expr {$x ? $p : "!$p"}}] &] $pw] }
        }
        lassign $top w pw
        set mean [expr {$sum / [llength [dict get $S leak]]}]
        # the limit, not the floor, must decide
        if {0.9 * $lim * min($pw, $mean) <= [dict get [resim::stated leakage] floor]} {
            fail limit_leakage "$cell: leakage [limit_num $pw] / mean [limit_num $mean] nW, within the floor's reach"
        } else {
            foreach {v x want} [limit_variants $lim $pw $pw] {
                limit_cell_try limit_leakage_state_${v}_[dict get {FAIL fails PASS passes} $want] [resim::lib_set $t $cell [list "when : \"$w\";" "value :"] 0 $x] \
                    $cell $corner $ci $items $leak $log simleak_${cell}_$corner $want "^[limit_rx $w] sim \[^;\]*\$" \
                    [format "%s when %s: sim %s nW, damaged lib %s" $cell $w [limit_num $pw] [limit_num $x]]
            }
            foreach {v x want} [limit_variants $lim $mean $mean] {
                limit_cell_try limit_leakage_mean_${v}_[dict get {FAIL fails PASS passes} $want] [resim::lib_set $t $cell [list "cell_leakage_power :"] 0 $x] \
                    $cell $corner $ci $items $leak $log simleak_${cell}_$corner $want "^mean sim \[^;\]*\$" \
                    [format "%s cell_leakage_power: mean sim %s nW over %d states, damaged lib %s" $cell [limit_num $mean] [llength [dict get $S leak]] [limit_num $x]]
            }
        }
    }
    # ---- the floors: the delay and the leakage of the run nearest 0
    set st [resim::stated delay]
    set dl [dict get $st limit]; set df [dict get $st floor]
    set st [resim::stated leakage]
    set ll [dict get $st limit]; set lf [dict get $st floor]
    set dbest ""; set lbest ""
    dict for {cell m} $cells {
        lassign $m items leak log
        set S [cell_sims $ci $items $leak $log]
        dict for {key a} [dict get $S arcs] {
            if {[lindex $key 3] ni {corner slowlight} || [llength [dict get $a bad]]} continue
            foreach q {rise_delay fall_delay} {
                lassign [range_err [dict get $a sims $q] 0] lo hi
                set mx [expr {max(abs($lo), abs($hi))}]
                if {$dbest eq "" || $mx < [lindex $dbest 0]} { set dbest [list $mx $cell $key $q $lo $hi] }
            }
        }
        set mx [tcl::mathfunc::max {*}[lmap l [dict get $S leak] {expr {[lindex $l 1] eq "" ? 1e99 : abs([lindex $l 1])}}]]
        if {$lbest eq "" || $mx < [lindex $lbest 0]} { set lbest [list $mx $cell $S] }
    }
    # the floor decides only where the limit times the value is below 0.9 floors
    if {$dbest eq "" || [lindex $dbest 0] * $dl >= 0.9 * $df} {
        set why "no delay of the run below [limit_num [expr {0.9 * $df / $dl}]] ns (nearest: [lrange $dbest 0 1]): the floor decides nothing here"
        if {[llength $only]} { puts "# limit_delay_floor: $why" } else { fail limit_delay_floor $why }
    } else {
        lassign $dbest - cell key q lo hi
        lassign $key in o w tag
        lassign [dict get $cells $cell] items leak log
        set it0 [lindex [dict get [cell_sims $ci $items $leak $log] arcs $key its] 0]
        set tn [expr {$q eq "rise_delay" ? "cell_rise" : "cell_fall"}]
        lassign [dict get $it0 tabs $tn] i1 i2
        # the corner point: the last entry; the slow-input, light-load one: the last row's first
        set n [expr {([llength $i1] - 1) * [llength $i2] + ($tag eq "corner" ? [llength $i2] - 1 : 0)}]
        set marks [list "pin ($o)" "related_pin : \"$in\";"]
        if {$w ne ""} { lappend marks "when : \"$w\";" }
        foreach {v x want} [limit_variants $df $lo $hi 1 ps] {
            limit_cell_try limit_delay_floor_${v}_[dict get {FAIL fails PASS passes} $want] [resim::lib_set $t $cell [list {*}$marks "$tn ("] $n $x] \
                $cell $corner $ci $items $leak $log sim_${cell}_${in}[expr {$w ne "" ? "_[string map {& _ ! n} $w]" : ""}]_${tag}_$corner $want ": $q\$" \
                [format "%s %s->%s %s at %g ns/%g pF: sim %s ns (%s %% of it is below the %g ps floor), damaged lib %s" $cell $in $o $tn \
                    [dict get $it0 slew] [dict get $it0 load] [join [lsort -unique [list [limit_num $lo] [limit_num $hi]]] ..] [pct $dl] [expr {$df * 1000}] [limit_num $x]]
        }
    }
    if {$lbest eq "" || [lindex $lbest 0] * $ll >= 0.9 * $lf} {
        set why "no cell of the run leaks below [limit_num [expr {0.9 * $lf / $ll}]] nW in every state: the floor decides nothing here"
        if {[llength $only]} { puts "# limit_leakage_floor: $why" } else { fail limit_leakage_floor $why }
    } else {
        lassign $lbest - cell S
        lassign [dict get $cells $cell] items leak log
        set pws [lmap l [dict get $S leak] {lindex $l 1}]
        set mean [expr {[tcl::mathop::+ {*}$pws] / [llength $pws]}]
        foreach {v x want} [limit_variants $lf $mean $mean 1 nW] {
            limit_cell_try limit_leakage_floor_${v}_[dict get {FAIL fails PASS passes} $want] [resim::lib_set $t $cell [list "cell_leakage_power :"] 0 $x] \
                $cell $corner $ci $items $leak $log simleak_${cell}_$corner $want "^mean sim \[^;\]*\$" \
                [format "%s cell_leakage_power: mean sim %s nW (%s %% of it is below the %g nW floor), damaged lib %s" $cell [limit_num $mean] [pct $ll] $lf [limit_num $x]]
        }
    }
    # ---- chain_delay: the y-rise path's delay tables scaled
    if {$chain eq "" || [llength [dict get $chain off]]} {
        puts "# limit_chain_delay: not run, chain_delay_$corner FAILs above"
        return
    }
    set lim [dict get [resim::stated chain_delay] limit]
    if {[catch {
        set path [chain_tables $lib rise]
        set other [chain_tables $lib fall]
        foreach {c tn} $path { foreach {c2 tn2} $other { if {$c eq $c2 && $tn eq $tn2} { error "$c $tn is on both edges' paths" } } }
    } err]} { fail limit_chain_delay "the y-rise path cannot be damaged alone: $err"; return }
    set s [dict get $chain sim rise]; set a0 [dict get $chain arr rise]
    set tabs [lsort -unique [lmap {c tn} $path {list $c $tn}]]
    foreach {v x want} [limit_variants $lim $s $s] {
        set name limit_chain_delay_${v}_[dict get {FAIL fails PASS passes} $want]
        set f [expr {$x / $a0}]
        set t2 $t
        foreach ct $tabs { set t2 [scale_tables $t2 {*}$ct $f] }
        set lf [file join $::work $name.lib]
        spit $lf $t2
        lassign [limit_quietly {chain_check $lf $corner $ci $logs}] r heard
        set got [expr {[dict exists $r arr rise] ? [dict get $r arr rise] : "none"}]
        set desc [format "y rise: simulated %s ns, OpenSTA %s ns; %s x %s -> OpenSTA %s ns (wanted %s)" \
            [limit_num $s] [limit_num $a0] [join [lmap ct $tabs {join $ct " "}] {, }] [limit_num $f] $got [limit_num $x]]
        if {$got eq "none" || abs($got - $x) > 2e-5 + 1e-4 * abs($x)} { fail $name "$desc: the arrival did not land"; continue }
        # the other edge untouched: its arrival as in the main run
        set a1 [dict get $chain arr fall]
        if {![dict exists $r arr fall] || [dict get $r arr fall] != $a1} { fail $name "$desc: the y-fall arrival moved from $a1 ns"; continue }
        append desc "; y fall untouched (OpenSTA $a1 ns), not flagged"
        limit_verdict $name $heard chain_delay_$corner $want {: rise$} $desc
    }
}
# The delay tables on the path to the chain's output y for y's EDGE:
# {cell table ...}, from y back to a through each instance's arc
# (timing_sense; a negative_unate arc turns the edge).
proc chain_tables {lib edge} {
    set insts [chain_insts]; set net y; set out {}
    while {$net ne "a"} {
        set hit ""
        foreach i $insts {
            lassign $i cell inst c
            set pins [resim::pins $lib $cell]
            dict for {p n} $c {
                if {$n eq $net && [dict exists $pins $p] && [hatsel::lib::attr [dict get $pins $p] direction] eq "output"} { set hit [list $cell $c [dict get $pins $p]] }
            }
        }
        if {$hit eq "" || [llength $out] > 2 * [llength $insts]} { error "no instance drives $net" }
        lassign $hit cell c pg
        set tg [lindex [hatsel::lib::groups $pg timing] 0]
        lappend out $cell [expr {$edge eq "rise" ? "cell_rise" : "cell_fall"}]
        switch -- [hatsel::lib::attr $tg timing_sense] {
            negative_unate { set edge [expr {$edge eq "rise" ? "fall" : "rise"}] }
            positive_unate {}
            default { error "$cell: arc not unate" }
        }
        set net [dict get $c [hatsel::lib::attr $tg related_pin]]
    }
    return $out
}
# Liberty text T with every value of each table TN in CELL times F
proc scale_tables {t cell tn f} {
    set i [string first "cell ($cell)" $t]
    if {$i < 0} { error "scale_tables: no cell $cell" }
    set n 0
    while 1 {
        set end [string first "\n  cell (" $t [expr {$i + 1}]]
        if {$end < 0} { set end [string length $t] }
        set j [string first "$tn (" $t $i]
        if {$j < 0 || $j > $end} break
        set a [string first "values (" $t $j]; set b [string first ");" $t $a]
        set s [string range $t $a $b]; set new ""; set p 0
        foreach m [regexp -all -inline -indices -- {-?[0-9]+\.[0-9]*(?:[eE][-+]?[0-9]+)?} $s] {
            append new [string range $s $p [expr {[lindex $m 0] - 1}]] [format %.8g [expr {[string range $s {*}$m] * $f}]]
            set p [expr {[lindex $m 1] + 1}]
        }
        append new [string range $s $p end]
        set t [string replace $t $a $b $new]
        set i [expr {$a + [string length $new]}]; incr n
    }
    if {!$n} { error "scale_tables: $cell has no $tn" }
    return $t
}
