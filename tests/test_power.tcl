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
            lassign [expr {$r eq "" ? [pw::comb_jobs $lib $cell $ci] : [pw::seq_jobs $lib $cell $ci $r]}] ds items
        } err]} { fail power_${cell}_$corner $err; continue }
        set fs {}
        foreach x $ds {
            lassign $x name text
            set f [file join $work ${cell}_${name}_$corner.sp]
            resim::spit $f $text
            lappend decks $f; lappend fs $f
        }
        if {[llength $fs]} { lappend jobs [list $cell $r $fs $items] }
        incr ncells
    }
    if {!$ncells} { fail power_$corner "no cell of the registry in $lib"; continue }
    set logs [resim::run $decks]
    foreach j $jobs {
        lassign $j cell r fs items
        set log [join [lmap f $fs {dict get $logs $f}] \n]
        set v [resim::values $log]
        if {[catch {
            set done [expr {$r eq "" ? [pw::arc_check $cell $corner $ci $items $v] : [pw::seq_check $lib $cell $corner $ci $r $items $v]}]
            pw::coverage $lib $cell $corner $done
        } err]} { fail power_${cell}_$corner "$err (log: [string range [string trim $log] end-300 end])" }
    }
}
exit [expr {$::nfail ? 1 : 0}]
