# Flip-flop Liberty checks: tclsh tests/test_seq.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# For lib/hs33_<corner>.lib ($CORNERS, default "tt_3p30V_25C ss_3p00V_125C"; HATSEL_LIB_DIR
# overrides the folder) and every registered flip-flop (a `seq` entry; pin
# names from the entry):
#   - OpenSTA reads the library with no warning;
#   - the cell has its ff group, clock pin, rising_edge CLK->Q tables
#     (>= 5 x 5), setup_rising/hold_rising tables (>= 3 x 3), leakage per
#     state, the pulse widths;
#   - re-simulated by a bench of its own (tests/seq_bench.tcl, nothing of the
#     characterizer's), at the table's corner point and an interior point:
#     clock-to-Q and Q slew, rise and fall, within 10 % of the tables;
#     setup and hold (each D edge): a capture at the Liberty's value plus the
#     margin (10 % or 10 ps, the larger) passes (push-out <= 12 %) and one
#     at the value minus the margin fails (push-out >= 8 % or no capture); CLK and D rise/fall capacitance (input charge over
#     VDD; CLK edges that do not change Q with D = Q = 0 and 1, D edges with
#     CLK low and Q = 0 and 1: the Liberty's one value within 10 % of the
#     range of these states, and a *_capacitance_range, where the Liberty has
#     one, holding the value and every state within 10 %); leakage per state and the mean within 10 % (or
#     1e-7 nW) after 10 ms in the state;
#   - the same comparison against a damaged copy of the library (CLK->Q
#     cell_rise and the setup rise_constraint tables halved) must fail.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/resim.tcl
source tests/seq_bench.tcl
# the cells left out of the Liberty on purpose (tcl/char.tcl not_characterized)
source tcl/char.tcl
set libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C ss_3p00V_125C"}]
resim::setup test_seq
set work $resim::work
set tol 0.10
set ::nfail 0
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc pct {x} { format %.1f [expr {$x * 100}] }

# the flops of the registry, with their pin names
set flops [dict create]
dict for {func e} $hatsel::registry {
    set s [dict get $e seq]
    if {$s eq ""} continue
    set pins [dict create clk [dict get $s clocked_on] d [dict get $s next_state] q [dict get $s q]]
    # a clear (active low, held inactive but in its leakage states) and Q_N
    if {[dict exists $s clear]} { dict set pins rb [string trim [dict get $s clear] "!'"] }
    if {[dict exists $s qn]} { dict set pins qn [dict get $s qn] }
    foreach c [hatsel::all_cells] {
        if {[lindex [hatsel::parse_name $c] 0] ne $func} continue
        # left out of the Liberty on purpose (tcl/char.tcl not_characterized)
        if {[dict exists $::hatsel::char::not_characterized $c]} { puts "# $c: not in the Liberty (its characterization fails: docs/char.md)"; continue }
        dict set flops $c $pins
    }
}
if {![dict size $flops]} { fail seq_cells "no flip-flop in the registry" }

# the tables of CELL in LIB: dict cq (cell_rise tab) and the rest
proc flop_tables {lib cell pins} {
    set p [resim::pins $lib $cell]
    set out [dict create]
    foreach tg [hatsel::lib::groups [dict get $p [dict get $pins q]] timing] {
        if {[hatsel::lib::attr $tg timing_type] eq "rising_edge"} {
            foreach tn {cell_rise cell_fall rise_transition fall_transition} { dict set out $tn [resim::table $tg $tn] }
        }
    }
    foreach tg [hatsel::lib::groups [dict get $p [dict get $pins d]] timing] {
        set ty [hatsel::lib::attr $tg timing_type]
        foreach {tn e} {rise_constraint rise fall_constraint fall} {
            if {$ty eq "setup_rising"} { dict set out setup_$e [resim::table $tg $tn] }
            if {$ty eq "hold_rising"} { dict set out hold_$e [resim::table $tg $tn] }
        }
    }
    foreach k {cell_rise cell_fall rise_transition fall_transition setup_rise setup_fall hold_rise hold_fall} {
        if {![dict exists $out $k] || [dict get $out $k] eq ""} { error "$cell: no $k table in $lib" }
    }
    return $out
}

# compare the simulation V (values) with the tables of LIB: list of {name ok msg}
proc compare {lib cell corner pins items v ci} {
    set tabs [flop_tables $lib $cell $pins]
    set out {}
    set V [dict get $ci vdd]
    foreach it $items {
        set k [dict get $it k]
        if {[dict get $it kind] ne "cq"} continue
        set tag [dict get $it tag]; set s [dict get $it slew]; set l [dict get $it load]
        foreach {q m tn} {cq_rise cqr cell_rise cq_fall cqf cell_fall slew_rise slr rise_transition slew_fall slf fall_transition} {
            set n seq_${cell}_${q}_${tag}_$corner
            if {![dict exists $v ${m}_$k]} { lappend out [list $n 0 "no measure ${m}_$k"]; continue }
            set x [expr {[dict get $v ${m}_$k] * 1e9}]; set lv [resim::at [dict get $tabs $tn] $s $l]
            set err [resim::rel $x $lv]
            lappend out [list $n [expr {$err <= $::tol}] [format "CLK slew %.3f ns, load %.4f pF: sim %.5f ns, lib %.5f ns (%s %%)" $s $l $x $lv [pct $err]]]
        }
    }
    # constraints: group the three instances of each (kind, edge, point)
    set con [dict create]
    foreach it $items {
        if {[dict get $it kind] ni {setup hold}} continue
        dict set con [list [dict get $it kind] [dict get $it e] [dict get $it tag]] [dict get $it trial] $it
        dict set con [list [dict get $it kind] [dict get $it e] [dict get $it tag]] ref [dict get $it ref]
    }
    dict for {key tr} $con {
        lassign $key kind e tag
        set n seq_${cell}_${kind}_${e}_${tag}_$corner
        set ok {}
        set rk [dict get $tr ref]
        if {![dict exists $v cq_$rk]} { lappend out [list $n 0 "the reference capture failed (no clock-to-Q)"]; continue }
        set rcq [dict get $v cq_$rk]
        foreach trial {plus minus} {
            set it [dict get $tr $trial]; set k [dict get $it k]
            set want [expr {[dict get $it cap] ? $V : 0.0}]
            # plus: captured, push-out <= 12 %; minus: "good" (captured)
            # only while the push-out stays under 8 % (seq_bench.tcl)
            set lim [expr {$trial eq "plus" ? 1.12 : 1.08}]
            set good [expr {[dict exists $v cq_$k] && [dict exists $v qe_$k] && abs([dict get $v qe_$k] - $want) <= 0.1 * $V
                            && [dict get $v cq_$k] <= $lim * $rcq}]
            dict set ok $trial [list $good [expr {[dict exists $v cq_$k] ? [format "%.4f" [expr {[dict get $v cq_$k] * 1e9}]] : "none"}]]
        }
        set it [dict get $tr plus]
        set tab [dict get $tabs ${kind}_$e]
        set lv [resim::at $tab [dict get $it dslew] [dict get $it cslew]]
        set m [seqb::margin $lv]
        set msg [format "D slew %.3f, CLK slew %.3f ns: lib %.5f ns; at +%.3f ns capture %s (cq %s), at -%.3f ns %s (cq %s); reference cq %.4f ns" \
            [dict get $it dslew] [dict get $it cslew] $lv $m \
            [expr {[lindex [dict get $ok plus] 0] ? "passes" : "FAILS"}] [lindex [dict get $ok plus] 1] $m \
            [expr {[lindex [dict get $ok minus] 0] ? "passes" : "fails"}] [lindex [dict get $ok minus] 1] [expr {$rcq * 1e9}]]
        # the trials were made at the undamaged value: a library whose value
        # moved outside [trial-, trial+] is judged against the trials' bracket
        set lo [expr {[dict get $tr minus value] - [dict get $tr minus margin]}]
        set hi [expr {[dict get $tr plus value] + [dict get $tr plus margin]}]
        set inside [expr {$lv - $m <= $lo + 1e-9 && $lv + $m >= $hi - 1e-9}]
        lappend out [list $n [expr {[lindex [dict get $ok plus] 0] && ![lindex [dict get $ok minus] 0] && $inside}] $msg]
    }
    return $out
}

proc pin_checks {lib cell corner pins items v ci} {
    set p [resim::pins $lib $cell]; set V [dict get $ci vdd]
    foreach it $items {
        if {[dict get $it kind] ne "cq" || [dict get $it tag] ne "interior"} continue
        set k [dict get $it k]
        # every measured edge of the pin (the states of docs above): the
        # Liberty value must lie within 10 % of the range they give
        foreach {pn pre e} [list [dict get $pins clk] qckr rise [dict get $pins clk] qckf fall [dict get $pins d] qdr rise [dict get $pins d] qdf fall] {
            set n simcap_${cell}_${pn}_${e}_$corner
            set cs {}
            dict for {key x} $v { if {[regexp "^${pre}\[0-9a-z\]*_$k\$" $key]} { lappend cs [expr {abs($x) / $V * 1e12}] } }
            if {[llength $cs] < 2} { fail $n "[llength $cs] measured edges (want 2 or more)"; continue }
            set cs [lsort -real $cs]
            set l [hatsel::lib::attr [dict get $p $pn] ${e}_capacitance]
            if {$l eq ""} { set l [hatsel::lib::attr [dict get $p $pn] capacitance] }
            set lo [lindex $cs 0]; set hi [lindex $cs end]
            set err [expr {$l < $lo ? [resim::rel $lo $l] : ($l > $hi ? [resim::rel $hi $l] : 0.0)}]
            set msg [format "sim %s pF over %d edges, lib %.6f pF (%s %% outside)" [join [lmap c $cs {format %.6f $c}] /] [llength $cs] $l [pct $err]]
            # a range (the pin's charge over the table slews) must hold the
            # value and every measured edge, within the same tolerance
            set rg [hatsel::lib::complex [dict get $p $pn] ${e}_capacitance_range]
            if {$rg ne ""} {
                lassign [hatsel::lib::nums $rg] rmin rmax
                set rerr [expr {max(0.0, $l < $rmin ? [resim::rel $rmin $l] : 0.0, $l > $rmax ? [resim::rel $rmax $l] : 0.0, \
                    $lo < $rmin ? [resim::rel $rmin $lo] : 0.0, $hi > $rmax ? [resim::rel $rmax $hi] : 0.0)}]
                append msg [format ", range %.6f-%.6f" $rmin $rmax]
                set err [expr {max($err, $rerr)}]
            }
            if {$err > $::tol} { fail $n "$msg -- beyond [pct $::tol] %" } else { pass $n $msg }
        }
    }
    # leakage
    set body [hatsel::lib::cell $lib $cell]
    set bad {}; set sum 0.0; set n 0
    foreach it $items {
        if {[dict get $it kind] ne "leak"} continue
        set k [dict get $it k]; set s [dict get $it state]
        set w [join [lmap {pin x} $s {expr {$x ? $pin : "!$pin"}}] &]
        if {![dict exists $v lk_$k] || ![dict exists $v lq_$k]} { lappend bad "$w: no reading"; continue }
        set q [dict get $s [dict get $pins q]]
        if {abs([dict get $v lq_$k] - ($q ? $V : 0)) > 0.1 * $V} { lappend bad "$w: Q did not hold"; continue }
        set pw [expr {-[dict get $v lk_$k] * $V * 1e9}]
        set sum [expr {$sum + $pw}]; incr n
        set lv ""
        foreach g [hatsel::lib::groups $body leakage_power] { if {[hatsel::lib::attr $g when] eq $w} { set lv [hatsel::lib::attr $g value] } }
        if {$lv eq "" || abs($lv - $pw) > max($::tol * abs($pw), 1e-7)} { lappend bad [format "%s sim %.3g lib %s nW" $w $pw $lv] }
    }
    set cl [hatsel::lib::attr $body cell_leakage_power]
    set mean [expr {$n ? $sum / $n : 0}]
    if {$cl eq "" || abs($cl - $mean) > max($::tol * abs($mean), 1e-7)} { lappend bad [format "mean sim %.3g lib %s nW" $mean $cl] }
    set nm simleak_${cell}_$corner
    if {[llength $bad]} { fail $nm [join $bad "; "] } else { pass $nm [format "%d states, mean sim %.3g nW lib %.3g nW" $n $mean $cl] }
}

source tests/seq_structure.tcl
foreach corner $corners {
    set lib [file normalize [file join $libdir hs33_$corner.lib]]
    if {![file readable $lib]} { fail seq_lib_$corner "no $lib (make lib)"; continue }
    set rc [catch {exec sta -no_init -no_splash -exit [resim::spit $work/read_$corner.tcl "read_liberty $lib\nexit\n"; list $work/read_$corner.tcl] 2>@1} out]
    if {$rc || [regexp -nocase {warning|error} $out]} { fail seq_sta_read_$corner [string trim $out] } else { pass seq_sta_read_$corner }
    if {[catch {resim::corner $lib} ci]} { fail seq_corner_$corner $ci; continue }
    set dlib [damaged_copy $lib $work/damaged_$corner.lib]
    set decks {}; set meta [dict create]
    dict for {cell pins} $flops {
        if {![structure_ok $lib $cell $corner]} continue
        if {[catch {
            set tabs [flop_tables $lib $cell $pins]
            set contabs {}
            foreach k {setup hold} { foreach e {rise fall} { lappend contabs $k $e [dict get $tabs ${k}_$e] } }
            set st {}
            foreach g [hatsel::lib::groups [hatsel::lib::cell $lib $cell] leakage_power] { lappend st [resim::when_state [hatsel::lib::attr $g when]] }
            lassign [seqb::deck $lib $cell $pins $ci [dict get $tabs cell_rise] $contabs $st] d l items
        } err]} { fail seq_${cell}_$corner $err; continue }
        set f $work/${cell}_$corner.sp
        resim::spit $f $d; resim::spit $work/${cell}_${corner}_leak.sp $l
        lappend decks $f $work/${cell}_${corner}_leak.sp; dict set meta $f [list $cell $pins $items]
    }
    set logs [resim::run $decks]
    dict for {f m} $meta {
        lassign $m cell pins items
        set v [resim::values "[dict get $logs $f]\n[dict get $logs [file rootname $f]_leak.sp]"]
        if {[catch {
            foreach c [compare $lib $cell $corner $pins $items $v $ci] {
                lassign $c n ok msg
                if {$ok} { pass $n $msg } else { fail $n $msg }
            }
            pin_checks $lib $cell $corner $pins $items $v $ci
            # the damaged copy must fail on both halved tables
            set caught {}
            foreach c [compare $dlib $cell $corner $pins $items $v $ci] {
                if {![lindex $c 1] && [regexp {_(cq_rise|setup_rise)_} [lindex $c 0] -> what]} { lappend caught $what }
            }
            set caught [lsort -unique $caught]
            if {$caught eq {cq_rise setup_rise}} { pass seq_${cell}_${corner}_damaged "halved tables caught: $caught" } else {
                fail seq_${cell}_${corner}_damaged "damaged copy not caught (flagged: $caught)" }
        } err]} { fail seq_${cell}_$corner "$err (log: [string range [dict get $logs $f] end-300 end])" }
    }
}
exit [expr {$::nfail ? 1 : 0}]
