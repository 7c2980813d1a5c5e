# Internal power, pulse widths, recovery/removal and capacitance ranges of
# the Liberty against a bench of its own: tclsh tests/test_power.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# Corners, folder and cells as tests/test_char.tcl ($CORNERS, default
# "ss_3p00V_125C ff_3p60V_m40C"; $HATSEL_LIB_DIR; $RESIM_CELLS limits the
# cells: the damaged-copy guard, checks/mutate_power.tcl). Every cell of
# the Liberty, every internal_power group, min_pulse_width, recovery/removal
# table and *_capacitance_range is compared (one that no bench measured is
# a FAIL: power_<cell>_coverage), within 10 %, by the definitions of
# docs/char.md:
#   - an arc's rise_power/fall_power (by the output's edge): VDD x (charge
#     from VDD + charge into VSS)/2 over the edge, less C_load VDD^2/2, at
#     three points of the table: its corner (largest slew and load), the
#     middle (index 3 of 7 on both axes) and slow input into the lightest
#     load; an arc without a when stands for every side-input state that
#     sensitizes it: the Liberty's value must lie within 10 % of their range;
#   - clocked cells (flops, the latch, the clock gate; pin roles from the
#     Liberty's ff, latch or statetable group), at every slew of the pin
#     tables: the clock pin's energy (edges that do not move Q, mean of
#     D = Q = 0 and 1; the clock gate's with GATE = 0), the data pin's (clock
#     low, mean of Q = 0 and 1), RESET_B's (release and assertion with Q = 0);
#     their rise/fall_capacitance against the states' charge / VDD at the
#     middle slew, the *_capacitance_range ends against the least and
#     largest over the states and slews; at the three table points: clock-to-Q = the
#     capturing edge less the clock pin's rise energy at that slew, Q_N's
#     arcs = Q_N's edge less Q's opposite edge at Q's lightest load,
#     RESET_B->Q = the clearing edge less RESET_B's assertion with Q already
#     0 (lightest load), RESET_B->Q_N = Q_N's clearing edge less Q's
#     (lightest load). Q_N's entries are differences of two edges' energies
#     that the characterizer states to 0.2 % each: 0.2 % of the energy
#     subtracted is their floor (their Liberty resolution; printed);
#   - min_pulse_width_high/low (CLK ramps 0.06 ns, Q loaded 10 fF, or at
#     Q's max_capacitance for a storage-node output, registry q_storage):
#     a pulse 10 % longer than the Liberty's passes in every case (Q rising
#     and falling; RESET_B with CLK low and high) and one 10 % shorter fails
#     in at least one (the Liberty writes the larger); pass = Q reaches its
#     new rail with a delay at most 1.10 x that of a long pulse;
#   - recovery_rising/removal_rising at the corner, middle, slow-RESET_B /
#     fast-CLK and fastest points: a release 10 % of the value (at least the
#     characterizer's 2 ps grid) later than the Liberty's passes and one as
#     much earlier fails (recovery: push-out of the capture of D = 1 over a
#     release long before; removal: Q stays below 10 % of VDD).
# The bench (tests/power_bench.tcl) shares no code with the characterizer.
# Limit guards (issue 28; "limit guards" below, not under $RESIM_CELLS):
# limit_* lines, at ss: damaged copies just past and just inside the
# limits docs/char.md states (energy, capacitance, pulse_width, pulse_pass,
# recovery_removal) through this test's own comparison code.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/resim.tcl
resim::suite test_power
set only [expr {[info exists ::env(RESIM_CELLS)] ? $::env(RESIM_CELLS) : ""}]
source tests/power_bench.tcl

# ---- comparison and printing ------------------------------------------------------
# Worst relative distance of the Liberty's value L from the range of the
# simulated values SIMS (0 inside)
proc pw::off {sims l} {
    set s [lsort -real $sims]; set lo [lindex $s 0]; set hi [lindex $s end]
    expr {$l < $lo ? [resim::rel $lo $l] : ($l > $hi ? [resim::rel $hi $l] : 0.0)}
}
proc pw::fmtv {sims} { join [lmap x [lsort -unique [lmap x $sims {format %.5f $x}]] {set x}] / }
# One PASS/FAIL line NAME for a list of {what sims lib ?floor?}
# comparisons: within 10 % of the simulated range, or within FLOOR of it
proc pw::judge {name head cmps} {
    # (kept for the limit guards: the simulated values they damage against)
    variable judged; dict set judged $name $cmps
    set msg {}; set bad {}
    foreach c $cmps {
        lassign $c what sims l floor
        set err [off $sims $l]
        set s [lsort -real $sims]
        set dist [expr {$l < [lindex $s 0] ? [lindex $s 0] - $l : ($l > [lindex $s end] ? $l - [lindex $s end] : 0.0)}]
        lappend msg [format "%s %s/%.5f (%s %%%s)" $what [fmtv $sims] $l [pct $err] [expr {$floor ne "" ? [format ", floor %.5f" $floor] : ""}]]
        if {$err > $::tol && ($floor eq "" || $dist > $floor)} { lappend bad $what }
    }
    set m "$head, sim/lib: [join $msg {; }]"
    if {[llength $bad]} { fail $name "$m -- beyond [pct $::tol] %: $bad" } else { pass $name $m }
}

# Every internal_power group, min_pulse_width, recovery/removal table and
# *_capacitance_range of CELL must be among DONE (keys pin|related|when,
# pin|attribute, pin|timing_type); a cell with none prints nothing
proc pw::coverage {lib cell corner done} {
    set want {}
    dict for {p g} [resim::pins $lib $cell] {
        foreach ip [hatsel::lib::groups $g internal_power] { lappend want "$p|[hatsel::lib::attr $ip related_pin]|[hatsel::lib::attr $ip when]" }
        foreach a {min_pulse_width_high min_pulse_width_low} { if {[hatsel::lib::attr $g $a] ne ""} { lappend want $p|$a } }
        foreach a {rise_capacitance_range fall_capacitance_range} { if {[hatsel::lib::complex $g $a] ne ""} { lappend want $p|$a } }
        foreach tg [hatsel::lib::groups $g timing] {
            set ty [hatsel::lib::attr $tg timing_type]
            if {[regexp {^(recovery|removal)_} $ty]} { lappend want $p|$ty }
        }
    }
    if {![llength $want]} return
    set miss [lmap x $want {expr {$x in $done ? [continue] : $x}}]
    if {[llength $miss]} { fail power_${cell}_coverage_$corner "not compared by any bench: [join $miss {, }]" } else {
        pass power_${cell}_coverage_$corner "[llength $want] entries compared: [join $want {, }]" }
}

# Compare the arc items (one line per group and point) -> the group keys
proc pw::arc_check {cell corner ci items v} {
    set V [dict get $ci vdd]
    set by [dict create]
    foreach it $items { dict lappend by [list [dict get $it key] [dict get $it tag]] $it }
    set done {}
    dict for {kt its} $by {
        lassign $kt key tag
        lassign [split $key |] o in w
        set name power_${cell}_${o}_$in[expr {$w ne "" ? "_[string map {& _ ! n} $w]" : ""}]_${tag}_$corner
        set it0 [lindex $its 0]
        set sims [dict create rise {} fall {}]; set bad {}
        foreach it $its {
            foreach win {r f} {
                set x [res $v [dict get $it k] $win $V [dict get $it load]]
                set dv [dict get $x dv]
                if {abs($dv) < 0.9 * $V} { lappend bad [format "%s did not switch on input %s (%.3f V)" $o [dict get {r rise f fall} $win] $dv]; continue }
                dict lappend sims [expr {$dv > 0 ? "rise" : "fall"}] [dict get $x e]
            }
        }
        set head [format "%s->%s at %.3f ns, %.4f pF, %d state(s)" $in $o [dict get $it0 slew] [dict get $it0 load] [llength $its]]
        if {[llength $bad] || ![llength [dict get $sims rise]] || ![llength [dict get $sims fall]]} {
            fail $name "$head: [join [concat $bad [list "output edges seen: rise [llength [dict get $sims rise]], fall [llength [dict get $sims fall]]"]] {; }]"
            lappend done $key; continue
        }
        set cmps {}
        foreach e {rise fall} t {rt ft} {
            lappend cmps [list ${e}_power [dict get $sims $e] [resim::at [dict get $it0 $t] [dict get $it0 slew] [dict get $it0 load]]]
        }
        judge $name $head $cmps
        lappend done $key
    }
    return [lsort -unique $done]
}

proc pw::mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }
# An output window that must have moved the load the way EDGE says
proc pw::moved {v k w V C edge what} {
    set x [res $v $k $w $V $C]
    set dv [dict get $x dv]
    if {($edge eq "rise" ? $dv : -$dv) < 0.9 * $V} { error [format "%s: the output did not %s in window %s (%.3f V)" $what $edge $w $dv] }
    dict get $x e
}
proc pw::seq_check {lib cell corner ci r items v} {
    set V [dict get $ci vdd]
    set pins [resim::pins $lib $cell]
    set done {}
    # ---- the input pins at every slew
    set pe [dict create]; set bypin [dict create]
    foreach it $items {
        if {[dict get $it what] ne "pin"} continue
        set k [dict get $it k]; set s [dict get $it slew]
        set w [dict get {ck {r0 r1 f0 f1} d {dr0 dr1 df0 df1} rb {e2 {} e3 {}}} [dict get $it role]]
        if {[dict get $r kind] eq "icg" && [dict get $it role] eq "ck"} { set w {r0 {} f0 {}} }
        set e [dict create]
        foreach {edge a b} [list rise {*}[lrange $w 0 1] fall {*}[lrange $w 2 3]] {
            set xs [lmap x [list $a $b] {expr {$x eq "" ? [continue] : [res $v $k $x $V]}}]
            dict set e $edge [mean [lmap x $xs {dict get $x e}]]
            dict set e c$edge [lmap x $xs {dict get $x cin}]
        }
        dict set pe [dict get $it role],$s $e
        dict lappend bypin [dict get $it key] $it
    }
    dict for {key its} $bypin {
        set p [lindex [split $key |] 0]
        set cmps {}
        foreach it $its {
            set s [dict get $it slew]
            foreach edge {rise fall} t {rt ft} {
                lappend cmps [list "${edge}@$s" [list [dict get $pe [dict get $it role],$s $edge]] [lindex [dict get $it $t] 2 [dict get $it i]]]
            }
        }
        judge power_${cell}_${p}_pin_$corner "$p pin energy, [llength $its] slews" $cmps
        lappend done $key
        # capacitance at the middle slew (the characterizer's point, index 3
        # of 7) within 10 % of the states' range; the ranges over every slew
        # and state
        set role [dict get [lindex $its 0] role]
        set mid [dict get [lindex $its [expr {[llength $its] / 2}]] slew]
        set pg [dict get $pins $p]
        set cmps {}
        foreach edge {rise fall} {
            set all [concat {*}[lmap it $its {dict get $pe $role,[dict get $it slew] c$edge}]]
            set rg [hatsel::lib::complex $pg ${edge}_capacitance_range]
            if {$rg ne ""} {
                lassign [hatsel::lib::nums $rg] lo hi
                lappend cmps [list "${edge}_range_min" [list [tcl::mathfunc::min {*}$all]] $lo] [list "${edge}_range_max" [list [tcl::mathfunc::max {*}$all]] $hi]
                lappend done $p|${edge}_capacitance_range
            }
            lappend cmps [list "${edge}_capacitance@$mid" [dict get $pe $role,$mid c$edge] [hatsel::lib::attr $pg ${edge}_capacitance]]
        }
        judge simcap_${cell}_${p}_$corner "$p input charge / VDD (pF) over the states, ranges over [llength $its] slews" $cmps
    }
    # ---- output arcs
    set byarc [dict create]
    foreach it $items { if {[dict get $it what] eq "arc"} { dict lappend byarc [list [dict get $it key] [dict get $it tag]] $it } }
    dict for {kt its} $byarc {
        lassign $kt key tag
        lassign [split $key |] o rel
        set name power_${cell}_${o}_${rel}_${tag}_$corner
        if {[catch {
            set it [lindex $its 0]
            set k [dict get $it k]; set s [dict get $it slew]; set L [dict get $it load]; set ref [dict get $it ref]
            set Lmin [lindex [dict get $it [expr {[dict get $it rt] ne "" ? "rt" : "ft"}]] 1 0]
            set sim [dict create]; set floor [dict create]
            switch -- [dict get $it bench],[dict get $it role] {
                cq,q {
                    set ck [dict get $pe ck,$s rise]
                    dict set sim rise [expr {[moved $v $k c1 $V $L rise $o] - $ck}]
                    dict set sim fall [expr {[moved $v $k c2 $V $L fall $o] - $ck}]
                }
                cq,qn {
                    set a [moved $v $ref c2 $V $Lmin fall "the reference Q"]; set b [moved $v $ref c1 $V $Lmin rise "the reference Q"]
                    dict set sim rise [expr {[moved $v $k c2 $V $L rise $o] - $a}]
                    dict set sim fall [expr {[moved $v $k c1 $V $L fall $o] - $b}]
                    dict set floor rise [expr {$::pw::eacc * abs($a)}]; dict set floor fall [expr {$::pw::eacc * abs($b)}]
                }
                rb,q { dict set sim fall [expr {[moved $v $k e1 $V $L fall $o] - [dict get [res $v $ref e3 $V $Lmin] e]}] }
                rb,qn {
                    set a [moved $v $ref e1 $V $Lmin fall "the reference Q"]
                    dict set sim rise [expr {[moved $v $k e1 $V $L rise $o] - $a}]
                    dict set floor rise [expr {$::pw::eacc * abs($a)}]
                }
            }
            set cmps {}
            foreach edge {rise fall} t {rt ft} {
                if {[dict get $it $t] eq ""} continue
                if {![dict exists $sim $edge]} { error "no bench for its ${edge}_power" }
                lappend cmps [list ${edge}_power [list [dict get $sim $edge]] [resim::at [dict get $it $t] $s $L] [expr {[dict exists $floor $edge] ? [dict get $floor $edge] : ""}]]
            }
            judge $name [format "%s->%s at %.3f ns, %.4f pF" $rel $o $s $L] $cmps
        } err]} { fail $name $err }
        lappend done $key
    }
    # the transparent arcs of the latch and the clock gate
    set tr [lmap it $items {expr {[dict get $it what] eq "through" ? $it : [continue]}}]
    if {[llength $tr]} { lappend done {*}[arc_check $cell $corner $ci $tr $v] }
    # ---- pulse widths: every case passes 10 % above, one fails 10 % below
    set bykey [dict create]
    foreach it $items { if {[dict get $it what] eq "mpw"} { dict lappend bykey [dict get $it key] $it } }
    dict for {key its} $bykey {
        lassign [split $key |] p a
        set okp 1; set failm 0; set msg {}
        foreach it $its {
            lassign [dict get $it ks] kn km kp
            set c [dict get $it case]
            set how [expr {[dict get $it role] eq "rb" ? "fall" : ($c ? "rise" : "fall")}]
            set what [expr {[dict get $it role] eq "rb" ? "CLK [expr {$c ? "high" : "low"}]" : "Q [expr {$c ? "rising" : "falling"}]"}]
            if {![dict exists $v dl_$kn] || ![lindex [passes $v $kn $how $V [dict get $v dl_$kn]] 0]} {
                set okp 0; lappend msg "$what: no clean nominal"; continue
            }
            set ref [dict get $v dl_$kn]
            lassign [passes $v $km $how $V $ref] om tm
            lassign [passes $v $kp $how $V $ref] op tp
            if {!$op} { set okp 0 }
            if {!$om} { set failm 1 }
            lappend msg [format "%s (nominal %.4f ns): -10 %% %s (%s), +10 %% %s (%s)" $what [expr {$ref * 1e9}] [expr {$om ? "passes" : "fails"}] $tm [expr {$op ? "passes" : "FAILS"}] $tp]
        }
        set v0 [dict get [lindex $its 0] value]
        set m "$p $a [format %.5f $v0] ns: [join $msg {; }]"
        if {$okp && $failm} { pass power_${cell}_${p}_${a}_$corner $m } else {
            fail power_${cell}_${p}_${a}_$corner "$m -- [expr {$okp ? "no case fails 10 % below the value: it is too long" : "a case fails 10 % above the value: it is too short"}]" }
        lappend done $key
    }
    # ---- recovery / removal: a release 10 % (2 ps) earlier fails, as much later passes
    foreach it $items {
        if {[dict get $it what] ne "con"} continue
        lassign [dict get $it ks] kn km kp
        set kind [dict get $it kind]
        set ref [expr {$kind eq "recovery" ? ([dict exists $v dl_$kn] ? [dict get $v dl_$kn] : "") : 1}]
        set name power_${cell}_[lindex [split [dict get $it key] |] 0]_${kind}_[dict get $it tag]_$corner
        if {$ref eq ""} { fail $name "the reference capture (release long before the edge) failed"; lappend done [dict get $it key]; continue }
        set how [expr {$kind eq "recovery" ? "rise" : "quiet"}]
        lassign [passes $v $km $how $V $ref] om tm
        lassign [passes $v $kp $how $V $ref] op tp
        set m [format "RESET_B slew %.3f, CLK slew %.3f ns: lib %.5f ns; at -%.4f ns %s (%s), at +%.4f ns %s (%s)" \
            [dict get $it rsl] [dict get $it csl] [dict get $it value] [dict get $it margin] [expr {$om ? "passes" : "fails"}] $tm \
            [dict get $it margin] [expr {$op ? "passes" : "FAILS"}] $tp]
        if {$kind eq "recovery"} { append m [format "; reference clock-to-Q %.4f ns" [expr {$ref * 1e9}]] }
        if {$op && !$om} { pass $name $m } else { fail $name $m }
        lappend done [dict get $it key]
    }
    return [lsort -unique $done]
}

# ---- limit guards (issue 28) --------------------------------------------------------
# At ss_3p00V_125C on a full run, this test's own comparison code is given
# damaged copies of the Liberty just past each limit docs/char.md states
# ("Limits of the checks", resim::stated: never ::tol nor the bench's
# constants) on both sides, which it must FAIL, and just inside, which it
# must PASS, the other lines of the same check passing:
#   - energy, capacitance: hs33_nand2_1 A->Y rise_power at its table's
#     corner, hs33_dff17 CLK's rise_power at the largest slew, its CLK
#     rise_capacitance (against the states' range) and the upper end of
#     its fall_capacitance_range, set to the simulated value (the range's
#     end) x(1 +- 1.1 limit) and x(1 +- 0.9 limit), judged on the main
#     run's values (no new transient);
#   - pulse_width, pulse_pass, recovery_removal: hs33_dff17's CLK
#     min_pulse_width_high and hs33_dfrbp_1's RESET_B recovery at the
#     slow-RESET_B, fast-CLK point (its smallest value: the 10 % margin,
#     12 ps, nearest the 2 ps floor): the boundary bisected by trials of
#     the guard's own, judged by the stated push-out (pulse_pass); the
#     Liberty's value placed so that the test's trial lands on the last
#     failing or the first passing trial, through the test's own decks
#     and judge (new transients).
namespace eval pw {
    variable gcorner ss_3p00V_125C
    variable gcells {hs33_nand2_1 hs33_dff17 hs33_dfrbp_1}
    # per guarded cell: lib ci r k0 (the instance count before its decks:
    # the main run's values are named by instance) items v
    variable kept {}
    # name -> the comparisons pw::judge made of that line
    variable judged {}
    # bisection rounds of the bracket guards: the stated margins on both
    # sides of the Liberty's value, to 1/64 (2.5 ps of the pulse, 0.4 ps
    # of the recovery at ss)
    variable grounds 6
}
# The lines SCRIPT (run in the caller) prints, as {PASS|FAIL name text}
# items, neither printed nor counted
proc pw::verdicts {script} {
    rename ::pass ::pw::pass_; rename ::fail ::pw::fail_
    set ::pw::got {}
    proc ::pass {n {why ""}} { lappend ::pw::got [list PASS $n $why] }
    proc ::fail {n why} { lappend ::pw::got [list FAIL $n $why] }
    set rc [catch {uplevel 1 $script} err opts]
    rename ::pass {}; rename ::fail {}; rename ::pw::pass_ ::pass; rename ::pw::fail_ ::fail
    if {$rc} { return -options $opts $err }
    return $::pw::got
}
# A copy of the guarded corner's Liberty with EDITS ({cell marks n x}
# each, resim::lib_set) as limit_TAG.lib in the work folder (a name of
# its own: the reader caches by path)
proc pw::gcopy {tag edits} {
    set h [open [dict get $::pw::kept [lindex $edits 0 0] lib]]; set t [read $h]; close $h
    foreach e $edits { set t [resim::lib_set $t {*}$e] }
    set f [file join $::work limit_$tag.lib]
    resim::spit $f $t
    return $f
}
# CELL's check at the guarded corner on the Liberty DLIB against the main
# run's values, its items rebuilt from DLIB with the main run's instance
# numbers -> its lines
proc pw::gcheck {dlib cell} {
    variable k
    dict with ::pw::kept $cell {}
    set k1 $k; set k $k0
    lassign [expr {$r eq "" ? [comb_jobs $dlib $cell $ci] : [seq_jobs $dlib $cell $ci $r]}] - its
    set k $k1
    if {[lmap x $its {gsig $x}] ne [lmap x $items {gsig $x}]} { error "$cell: the items rebuilt from [file tail $dlib] are not the main run's" }
    verdicts { expr {$r eq "" ? [arc_check $cell $::pw::gcorner $ci $its $v] : [seq_check $dlib $cell $::pw::gcorner $ci $r $its $v]} }
}
proc pw::gsig {it} { expr {[dict exists $it k] ? [dict get $it k] : [dict get $it ks]} }
# The ITEMS whose fields match every key and value of SEL
proc pw::gsel {items sel} {
    lmap it $items {
        set ok 1
        dict for {a b} $sel { if {![dict exists $it $a] || [dict get $it $a] ne $b} { set ok 0 } }
        expr {$ok ? $it : [continue]}
    }
}
# LINES against the stated verdict: line NAME's is WANT (a FAIL naming
# only WHAT among its comparisons, when WHAT is given), every other line
# PASSes -> {ok text}
proc pw::gverdict {lines name want {what ""}} {
    set mine [lsearch -inline -exact -index 1 $lines $name]
    if {$mine eq ""} { return [list 0 "no line $name"] }
    lassign $mine got - text
    set bad [lmap l $lines {expr {[lindex $l 1] eq $name || [lindex $l 0] eq "PASS" ? [continue] : [lindex $l 1]}}]
    set ok [expr {$got eq $want && ![llength $bad]}]
    set items ""
    if {$want eq "FAIL" && $what ne "" && (![regexp { -- beyond [0-9.]+ %: (.*)$} $text -> items] || $items ne $what)} { set ok 0 }
    set n [expr {[llength $lines] - 1}]
    set m "test: $got[expr {$items ne "" ? " ($items)" : ""}]"
    if {$n} { append m "; [expr {$n - [llength $bad]}] of $n other lines PASS" }
    if {[llength $bad]} { append m ", FAIL: [join $bad {, }]" }
    if {!$ok} { append m " -- [string range $text 0 300]" }
    list $ok $m
}
proc pw::gline {name ok m} { if {$ok} { pass $name $m } else { fail $name $m } }

# A direct gate: on line NAME of CELL the comparison WHAT (its Liberty
# number at MARKS / N) set past and inside the stated limit at either end
# of the simulated range
proc pw::guard_direct {gate id cell name what marks n} {
    set L [dict get [resim::stated $gate] limit]
    if {![dict exists $::pw::judged $name]} { error "no line $name in the main run" }
    set c [lsearch -inline -exact -index 0 [dict get $::pw::judged $name] $what]
    lassign $c - sims l floor
    if {$c eq "" || $floor ne ""} { error "$name: no comparison $what without a floor" }
    set s [lsort -real $sims]; set lo [lindex $s 0]; set hi [lindex $s end]
    if {$lo <= 0} { error "$name $what: simulated $lo, not a positive value to scale" }
    foreach {f side want} {1.1 hi FAIL 1.1 lo FAIL 0.9 hi PASS 0.9 lo PASS} {
        set fac [expr {$side eq "hi" ? 1 + $f * $L : 1 - $f * $L}]
        set x [expr {($side eq "hi" ? $hi : $lo) * $fac}]
        set var [format x%.2f $fac]
        set lines [gcheck [gcopy ${gate}${id}_$var [list [list $cell $marks $n $x]]] $cell]
        lassign [gverdict $lines $name $want $what] ok m
        gline limit_${gate}${id}_${var}_[expr {$want eq "FAIL" ? "fails" : "passes"}] $ok [format "%s %s of %s: sim%s %.5f, lib %.5f -> %.6g (stated %s %%); %s" \
            $cell $what $name [expr {$lo == $hi ? "" : " $side"}] [expr {$side eq "hi" ? $hi : $lo}] $l $x [pct $L] $m]
    }
}

# A trial passes by the stated criterion (docs/char.md, pulse_pass): Q
# crossed VDD/2 (the delay dl), ended within 10 % of VDD of its new rail,
# with a delay at most (1 + P) x REF
proc pw::gpass {v k rise V ref P} {
    if {![dict exists $v dl_$k] || ![dict exists $v qe_$k]} { return 0 }
    expr {abs([dict get $v qe_$k] - ($rise ? $V : 0.0)) <= 0.1 * $V && [dict get $v dl_$k] <= (1.0 + $P) * $ref}
}
proc pw::gpo {v k ref} { expr {[dict exists $v dl_$k] ? [format "%.2f %%" [expr {([dict get $v dl_$k] / $ref - 1) * 100}]] : "no Q edge"} }
# The decks of the instances emitted since the last pw::decks, written to
# the work folder -> files
proc pw::gdecks {cell ci tag} {
    lmap x [decks $cell $ci $tag] {
        set f [file join $::work limit_${cell}_[lindex $x 0].sp]
        resim::spit $f [lindex $x 1]
        set f
    }
}
proc pw::grun {fs} { resim::values [join [dict values [resim::run $fs]] \n] }
# The value v whose stated margin max(L |v|, F) puts v + S x margin at T
# (S = 1 or -1; increasing in v: bisected)
proc pw::gsolve {T S L F} {
    set a [expr {$T - 4 * (abs($T) + $F) - 1}]; set b [expr {$T + 4 * (abs($T) + $F) + 1}]
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {($a + $b) / 2.0}]
        if {$m + $S * max($L * abs($m), $F) < $T} { set a $m } else { set b $m }
    }
    expr {($a + $b) / 2.0}
}

# The bracket gates: hs33_dff17 CLK min_pulse_width_high, hs33_dfrbp_1
# RESET_B recovery_rising at the slow point
proc pw::guard_brackets {} {
    variable grounds
    set P [dict get [resim::stated pulse_pass] limit]
    set Lw [dict get [resim::stated pulse_width] limit]
    set rr [resim::stated recovery_removal]; set Lr [dict get $rr limit]; set Fr [dict get $rr floor]
    set pc hs33_dff17; set rc hs33_dfrbp_1
    foreach c [list $pc $rc] { if {![dict exists $::pw::kept $c]} { error "$c: not in the main run" } }
    set ci [dict get $::pw::kept $pc ci]; set V [dict get $ci vdd]
    # the pulse: its two cases (Q rising, falling), their long pulse's delay
    set pr [dict get $::pw::kept $pc r]; set pv [dict get $::pw::kept $pc v]
    set psel {what mpw key CLK|min_pulse_width_high}
    set pits [gsel [dict get $::pw::kept $pc items] $psel]
    set pval [dict get [lindex $pits 0] value]
    set pref [dict create]
    foreach it $pits { dict set pref [dict get $it case] [dict get $pv dl_[lindex [dict get $it ks] 0]] }
    set qload [pulse_load $pc [resim::pins [dict get $::pw::kept $pc lib] $pc] $pr]
    # the recovery point, its release long before
    set rroles [dict get $::pw::kept $rc r]
    set rsel {what con key RESET_B|recovery_rising tag slow}
    set rit [lindex [gsel [dict get $::pw::kept $rc items] $rsel] 0]
    if {$rit eq ""} { error "$rc: no recovery item at the slow point" }
    set rval [dict get $rit value]
    set rref [dict get $::pw::kept $rc v dl_[lindex [dict get $rit ks] 0]]
    # brackets {fail pass} (ns): the stated margins around the Liberty's
    # values, then bisected; every trial's values kept (trial -> {v ks})
    set pb [list [expr {$pval * (1 - $Lw)}] [expr {$pval * (1 + $Lw)}]]
    set rm [expr {max($Lr * abs($rval), $Fr)}]
    set rb [list [expr {$rval - $rm}] [expr {$rval + $rm}]]
    set tri [dict create]
    for {set round 0} {$round <= $grounds} {incr round} {
        set ws [expr {$round ? [list [expr {[tcl::mathop::+ {*}$pb] / 2.0}]] : $pb}]
        set xs [expr {$round ? [list [expr {[tcl::mathop::+ {*}$rb] / 2.0}]] : $rb}]
        set pk {}; set rk {}
        foreach w $ws { lappend pk [lmap c {1 0} {i_pulse $pc $ci $pr high $c [expr {$w * 1e-9}] $qload}] }
        set fs [gdecks $pc $ci g$round]
        foreach x $xs { lappend rk [i_release $rc $ci $rroles recovery [expr {[dict get $rit rsl] * 1e-9}] [expr {[dict get $rit csl] * 1e-9}] [expr {$x * 1e-9}]] }
        set v [grun [concat $fs [gdecks $rc $ci g$round]]]
        foreach w $ws ks $pk {
            dict set tri p$w [list $v $ks]
            set ok [expr {[gpass $v [lindex $ks 0] 1 $V [dict get $pref 1] $P] && [gpass $v [lindex $ks 1] 0 $V [dict get $pref 0] $P]}]
            if {$round} { lset pb [expr {$ok ? 1 : 0}] $w } elseif {$ok != ($w == [lindex $pb 1])} {
                error [format "hs33_dff17 CLK: a %.5f ns pulse %s by the stated push-out: the boundary is not within the stated %s %% of the Liberty's %.5f ns" $w [expr {$ok ? "passes" : "fails"}] [pct $Lw] $pval]
            }
        }
        foreach x $xs k $rk {
            dict set tri r$x [list $v $k]
            set ok [gpass $v $k 1 $V $rref $P]
            if {$round} { lset rb [expr {$ok ? 1 : 0}] $x } elseif {$ok != ($x == [lindex $rb 1])} {
                error [format "hs33_dfrbp_1 recovery: a release %.5f ns before CLK %s by the stated push-out: the boundary is not within the stated margin of the Liberty's %.5f ns" $x [expr {$ok ? "passes" : "fails"}] $rval]
            }
        }
    }
    lassign $pb wf wp; lassign $rb xf xp
    # pulse_pass, recovery: the test's own trial judge on the last failing
    # and the first passing trial
    set po {}
    foreach w $pb { lassign [dict get $tri p$w] v ks; lappend po [format "Q rising %s, Q falling %s" [gpo $v [lindex $ks 0] [dict get $pref 1]] [gpo $v [lindex $ks 1] [dict get $pref 0]]] }
    foreach w $pb want {0 1} side {fails passes} text $po {
        lassign [dict get $tri p$w] v ks
        set got [expr {[lindex [passes $v [lindex $ks 0] rise $V [dict get $pref 1]] 0] && [lindex [passes $v [lindex $ks 1] fall $V [dict get $pref 0]] 0]}]
        gline limit_pulse_pass_$side [expr {$got == $want}] [format "hs33_dff17 CLK high pulse %.5f ns, push-out %s (stated pass up to %s %%): pw::passes says %s" $w $text [pct $P] [expr {$got ? "every case passes" : "a case fails"}]]
    }
    foreach x $rb want {0 1} side {fails passes} {
        lassign [dict get $tri r$x] v k
        set got [lindex [passes $v $k rise $V $rref] 0]
        gline limit_pulse_pass_recovery_$side [expr {$got == $want}] [format "hs33_dfrbp_1 RESET_B released %.5f ns before CLK, push-out %s (stated pass up to %s %%): pw::passes says %s" $x [gpo $v $k $rref] [pct $P] [expr {$got ? "passes" : "fails"}]]
    }
    # the damaged values: the test's trial on the last failing / first
    # passing trial of the bisection
    set rlib [dict get $::pw::kept $rc lib]
    foreach tg [hatsel::lib::groups [dict get [resim::pins $rlib $rc] RESET_B] timing] {
        if {[hatsel::lib::attr $tg timing_type] eq "recovery_rising"} { lassign [resim::table $tg rise_constraint] i1 i2 }
    }
    set rn [expr {[lsearch -exact $i1 [dict get $rit rsl]] * [llength $i2] + [lsearch -exact $i2 [dict get $rit csl]]}]
    set vars [list \
        low_fails     [expr {$wf / (1 + $Lw)}] [gsolve $xf 1 $Lr $Fr] FAIL "its +margin trial at the last failing one" \
        high_fails    [expr {$wp / (1 - $Lw)}] [gsolve $xp -1 $Lr $Fr] FAIL "its -margin trial at the first passing one" \
        low_inside_passes  [expr {$wp / (1 + $Lw)}] [gsolve $xp 1 $Lr $Fr] PASS "its +margin trial at the first passing one" \
        high_inside_passes [expr {$wf / (1 - $Lw)}] [gsolve $xf -1 $Lr $Fr] PASS "its -margin trial at the last failing one"]
    set fs {}; set runs {}
    foreach {var pw rw want how} $vars {
        set dlib [gcopy bracket_$var [list [list $pc {"pin (CLK)" "min_pulse_width_high :"} 0 $pw] \
            [list $rc {"pin (RESET_B)" "timing_type : recovery_rising;" "rise_constraint ("} $rn $rw]]]
        foreach c [list $pc $rc] sel [list $psel $rsel] x [list $pw $rw] {
            lassign [seq_jobs $dlib $c $ci [dict get $::pw::kept $c r]] ds its
            set its [gsel $its $sel]
            foreach it $its { if {abs([dict get $it value] - $x) > 1e-6 * abs($x)} { error "$c: the damaged value $x read as [dict get $it value]" } }
            set names [concat {*}[lmap it $its {lmap k [dict get $it ks] {expr {$k eq "" ? [continue] : "limits_i$k"}}}]]
            set mine {}
            foreach d $ds {
                if {[lindex $d 0] ni $names} continue
                set f [file join $::work limit_${var}_${c}_[lindex $d 0].sp]
                resim::spit $f [lindex $d 1]; lappend fs $f; lappend mine $f
            }
            lappend runs [list $var $c $dlib $its $mine $x $want $how]
        }
    }
    set logs [resim::run $fs]
    foreach x $runs {
        lassign $x var c dlib its mine val want how
        set v [resim::values [join [lmap f $mine {dict get $logs $f}] \n]]
        set lines [verdicts { seq_check $dlib $c $::pw::gcorner $ci [dict get $::pw::kept $c r] $its $v }]
        if {$c eq $pc} {
            set name power_${pc}_CLK_min_pulse_width_high_$::pw::gcorner
            set head [format "hs33_dff17 CLK min_pulse_width_high: a pulse passes by the stated push-out from between %.5f and %.5f ns on (bisection); lib %.5f -> %.5f, %s" $wf $wp $pval $val $how]
            set g limit_pulse_width_$var
        } else {
            set name power_${rc}_RESET_B_recovery_slow_$::pw::gcorner
            set head [format "hs33_dfrbp_1 RESET_B recovery_rising at %s / %s ns: a release passes by the stated push-out from between %.5f and %.5f ns before CLK on (bisection); lib %.5f -> %.5f, %s" [dict get $rit rsl] [dict get $rit csl] $xf $xp $rval $val $how]
            set g limit_recovery_removal_$var
        }
        lassign [gverdict $lines $name $want] ok m
        gline $g $ok "$head; $m"
    }
}
proc pw::guards {} {
    set c $::pw::gcorner
    foreach g {
        {energy _arc hs33_nand2_1 power_hs33_nand2_1_Y_A_corner_@ rise_power {"pin (Y)" "internal_power ()" {related_pin : "A";} "rise_power ("} 48}
        {energy _pin hs33_dff17 power_hs33_dff17_CLK_pin_@ rise@2.50000 {"pin (CLK)" "internal_power ()" "rise_power ("} 6}
        {capacitance _clk hs33_dff17 simcap_hs33_dff17_CLK_@ rise_capacitance@0.30000 {"pin (CLK)" "rise_capacitance :"} 0}
        {capacitance _range hs33_dff17 simcap_hs33_dff17_CLK_@ fall_range_max {"pin (CLK)" "fall_capacitance_range"} 1}
    } {
        lassign $g gate id cell name what marks n
        if {[catch {guard_direct $gate $id $cell [string map [list @ $c] $name] $what $marks $n} err]} { fail limit_${gate}$id $err }
    }
    if {[catch guard_brackets err]} { fail limit_brackets $err }
}

foreach corner $corners {
    set lib [file normalize [file join $libdir hs33_$corner.lib]]
    if {![file readable $lib]} { fail power_lib_$corner "no $lib (make lib)"; continue }
    if {[catch {resim::corner $lib} ci]} { fail power_corner_$corner $ci; continue }
    set decks {}; set jobs {}; set ncells 0
    foreach cell [hatsel::all_cells] {
        if {[llength $only] && $cell ni $only} continue
        set body [hatsel::lib::cell $lib $cell]
        # a cell missing from the Liberty: test_char's and test_seq's FAIL
        if {$body eq ""} continue
        if {[catch {
            set r [pw::roles $lib $cell]
            set k0 $pw::k
            lassign [expr {$r eq "" ? [pw::comb_jobs $lib $cell $ci] : [pw::seq_jobs $lib $cell $ci $r]}] ds items
        } err]} { fail power_${cell}_$corner $err; continue }
        set fs {}
        foreach x $ds {
            lassign $x name text
            set f [file join $work ${cell}_${name}_$corner.sp]
            resim::spit $f $text
            lappend decks $f; lappend fs $f
        }
        if {[llength $fs]} { lappend jobs [list $cell $r $fs $items $k0] }
        incr ncells
    }
    if {!$ncells} { fail power_$corner "no cell of the registry in $lib"; continue }
    set logs [resim::run $decks]
    foreach j $jobs {
        lassign $j cell r fs items k0
        set log [join [lmap f $fs {dict get $logs $f}] \n]
        set v [resim::values $log]
        if {$corner eq $pw::gcorner && $cell in $pw::gcells} { dict set pw::kept $cell [dict create lib $lib ci $ci r $r k0 $k0 items $items v $v] }
        if {[catch {
            set done [expr {$r eq "" ? [pw::arc_check $cell $corner $ci $items $v] : [pw::seq_check $lib $cell $corner $ci $r $items $v]}]
            pw::coverage $lib $cell $corner $done
        } err]} { fail power_${cell}_$corner "$err (log: [string range [string trim $log] end-300 end])" }
    }
}
# the limit guards: not on the damaged copies of checks/mutate_power.tcl
# ($RESIM_CELLS), nor without the slow corner
if {![llength $only] && $pw::gcorner in $corners} {
    set t0 [clock milliseconds]
    pw::guards
    puts stderr [format "test_power: limit guards %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
exit [expr {$::nfail ? 1 : 0}]
