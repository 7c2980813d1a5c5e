# Issue 9, "a clean Q": tclsh tests/test_cleanq.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# Every D/CLK/Q flip-flop of lib/hs33_<corner>.lib (a cell with an ff group
# whose next_state and clocked_on are single pins; a clear or preset held
# inactive; $CORNERS, default the three committed corners; HATSEL_LIB_DIR
# overrides the folder) is simulated from its Magic extraction with CLK from
# a linear ramp (20-80 % slew $clk_slew ns as the Liberty's slew thresholds
# define it), D set 7 ns before the edge, Q driving the extracted hs33_inv_1
# whose output Y carries 10 fF; Q rising and Q falling, in one transient
# per cell and corner. Measured: (a) CLK->Q (CLK 50 % -> Q 50 %), (b) the
# next inverter's delay (Q 50 % -> Y 50 %), (c) the shape of the Q edge:
# its 10-90 % time over its 30-70 % time (the bound below). OpenSTA times the
# same path on the Liberty under test (flop -> hs33_inv_1 -> 10 fF, CLK
# input transition $clk_slew ns, propagated so that the flop sees it): PASS
# when CLK->Q and the next inverter's delay are each within 10 % of
# OpenSTA's and the shape is within the bound.
# The shape alone (no Liberty there) of hs33_dff17 at every other point of
# the flop grid (bench/flops/grid.tcl, grid::points all: mos_tt/ss/ff/sf/fs
# x 3.0/3.3/3.6 V x -40/25/125 C, the engine's PVT names; the committed
# corners among them are checked with the Liberty), one deck per point.
# Guards (each must be caught): a copy of the tt Liberty with every flop's
# Q transition tables halved must fail the next-gate comparison, one with
# its CLK->Q tables halved the CLK->Q comparison (OpenSTA on the copies,
# against the same simulation); a copy of hs33_dff17's extraction with its
# Q joined to a capacitance through a resistance (a slow tail) must fail the
# shape check on an edge whose undamaged shape passes.
# Limit guards (limit_cleanq_delay_*): hs33_dff17's CLK->Q table scaled
# so OpenSTA lands just past the stated 10 % (docs/char.md) on each side
# (must FAIL) and just inside (must PASS).
# Decks: the engine (tcl/spice.tcl: pvt, subckt, head, instance, run,
# lines); Liberty: tcl/liberty.tcl and tests/resim.tcl (corner, thresholds).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/resim.tcl
# the flop grid's point list (grid::points; the bench's procs are not run)
source bench/flops/grid.tcl
set libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C ss_3p00V_125C ff_3p60V_m40C"}]
set gridpts [grid::points all]
if {![llength $gridpts]} { puts "FAIL cleanq_grid: grid::points all gave no points"; exit 1 }
set gridcells {hs33_dff17}
set required {hs33_dff17 hs33_tgff24 hs33_lrff19 hs33_dfrbp_1}
set clk_slew 0.15   ;# ns, 20-80 % (a Liberty index: no interpolation along CLK slew)
set cload 0.01      ;# pF on the next inverter's output
set tol 0.10
# Shape bound of (t90 - t10) / (t70 - t30) on Q. A straight ramp gives
# 0.8 / 0.4 = 2.0; an S-shaped edge (a stage driven by a slewing input, its
# slope largest in the middle: erf-like) 2.44; a single-pole RC exponential,
# the slowest ends one time constant gives, ln 9 / ln (7/3) = 2.59. The
# capacitance on Q depends on its voltage (junctions, the next gate's input
# going from depletion to inversion) and can stretch one end of the edge:
# the exponential's last 20 % of the swing at 1.5 times the capacitance
# (its 50-30 % band at 1.2 times) gives (0.25 + 0.34 + 1.2 * 0.51 + 1.5 *
# 1.10) / (0.34 + 1.2 * 0.51) = 3.0. Above 3.0 the edge has a second,
# slower phase: a shelf or slow tail at its end, or a slow start from a
# driver whose own input stalls. (The reference stage below, a clean edge
# into the same load, shows where single stages lie at each corner.) Not
# seen by the ratio: a plateau inside 30-70 % (it lowers the ratio).
set shape_hi 3.0
# the damaged copy of the extraction: Q joined through RDMG to CDMG, a
# capacitance the output stage reaches only slowly (Q jumps most of the way,
# then creeps: a slow tail). Cutting the output inverter's widths makes no
# shelf: a weaker single stage, its edge still clean (2.3-2.7 at tt for
# widths x 0.2-0.5).
set rdmg 30k; set cdmg 30f
set ::nfail 0
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc pct {x} { format %+.1f [expr {$x * 100}] }
set dir [hatsel::spice::rundir [file join [hatsel::builddir] test_cleanq]]
source tests/cleanq_bench.tcl
source tcl/limits.tcl
set t_start [clock milliseconds]

# ---- the run ------------------------------------------------------------------
set jobs {}; set meta {}
proc job {name text what} {
    global dir jobs meta
    hatsel::spice::write_file $dir/$name.sp $text
    lappend jobs [list $dir $name.sp]; lappend meta $what
}
set flops [dict create]; set libs [dict create]
foreach c $corners {
    set lib [file join $libdir hs33_$c.lib]
    if {![file readable $lib]} { fail cleanq_$c "no Liberty $lib"; continue }
    # the corner from the Liberty, the engine's PVT of its name: they agree
    if {[catch {
        set thr [resim::corner $lib]
        set pvt [hatsel::spice::pvt $c]
        foreach k {model vdd temp} {
            lassign [list [dict get $thr $k] [dict get $pvt $k]] a b
            if {$k eq "model" ? $a ne $b : $a != $b} { error "$lib has $k $a, the engine's $c $b" }
        }
        set fl [lib_flops $lib]
    } err]} { fail cleanq_$c $err; continue }
    dict set libs $c [list $lib $thr $pvt]
    foreach r $required { if {![dict exists $fl $r]} { fail cleanq_${r}_$c "not a D/CLK/Q flip-flop of $lib" } }
    # registered flops missing from the Liberty: skipped only if left out
    # on purpose (tcl/char.tcl not_characterized), named
    dict for {func e} $hatsel::registry {
        if {[dict get $e seq] eq ""} continue
        foreach cell [hatsel::all_cells] {
            if {[lindex [hatsel::parse_name $cell] 0] ne $func || [dict exists $fl $cell]} continue
            if {[dict exists $::hatsel::char::not_characterized $cell]} {
                puts "# $cell skipped at $c: absent from $lib (tcl/char.tcl not_characterized)"
            } else { fail cleanq_${cell}_$c "a registered flip-flop absent from $lib" }
        }
    }
    dict for {cell fp} $fl {
        dict set flops $cell $fp
        if {[catch {job ${cell}_$c [deck $cell $fp $pvt $thr ext "$cell at $c"] [list lib $cell $c ext]} err]} { fail cleanq_${cell}_$c $err }
    }
}
if {![dict size $libs]} { puts "FAIL cleanq: no Liberty read"; exit 1 }
# the grid's points (shape only) and the damaged extraction, with the
# first Liberty's thresholds and pins
lassign [dict get $libs [lindex [dict keys $libs] 0]] lib0 thr0
set dmg [file join $dir damaged]
foreach cell $gridcells {
    if {![dict exists $flops $cell]} { fail cleanq_grid_$cell "not in the Liberty: no pins"; continue }
    foreach p $gridpts {
        # a committed corner: the shape is checked there with the Liberty
        if {[dict exists $libs $p]} { puts "# $cell at $p: the shape is checked with the Liberty (cleanq_${cell}_${p}_q*)"; continue }
        if {[catch {job ${cell}_grid_$p [deck $cell [dict get $flops $cell] [hatsel::spice::pvt $p] $thr0 ext "$cell at $p"] [list grid $cell $p ext]} err]} { fail cleanq_grid_${cell}_$p $err }
    }
}
set dcell hs33_dff17; set dcorner [lindex $corners 0]
if {[dict exists $flops $dcell] && [dict exists $libs $dcorner]} {
    if {[catch {
        damage $dcell [dict get $flops $dcell q] $dmg $rdmg $cdmg
        job ${dcell}_damaged [deck $dcell [dict get $flops $dcell] [lindex [dict get $libs $dcorner] 2] [lindex [dict get $libs $dcorner] 1] $dmg "$dcell, Q through $rdmg to $cdmg"] [list damaged $dcell $dcorner $dmg]
    } err]} { fail guard_shape_$dcell $err }
}
puts stderr "test_cleanq: [llength $jobs] decks"
set logs [hatsel::spice::run $jobs [expr {min(3, [hatsel::spice::jobs])}]]

# ---- verdicts -----------------------------------------------------------------
set fields {cq nx w19 w37 q0 q1 rw19 rw37 sl}
# a log's R lines -> dict r|f -> dict of FIELDS (s, V)
proc sim_values {log what} {
    global fields
    set out [dict create]
    foreach l [hatsel::spice::lines $log R $what] { dict set out [lindex $l 0] [lindex $l 1] [lindex $l 2] }
    foreach e {r f} {
        foreach k $fields {
            set x [expr {[dict exists $out $e $k] ? [dict get $out $e $k] : ""}]
            if {![string is double -strict $x]} { error "$what: measure $k of the Q [expr {$e eq "r" ? "rise" : "fall"}] failed" }
        }
    }
    return $out
}
proc inbound {x} { expr {$x <= $::shape_hi} }
proc ratio {v k} { expr {[dict get $v ${k}19] / [dict get $v ${k}37]} }
# Q's levels before and 5 ns after the edge: the capture happened
proc captured {v oe V} {
    lassign [list [dict get $v q0] [dict get $v q1]] a b
    if {$oe eq "fall"} { lassign [list [expr {$V - $a}] [expr {$V - $b}]] a b }
    expr {$a < 0.1 * $V && $b > 0.9 * $V}
}
proc shape_text {v} { format "shape %.3f" [ratio $v w] }
set bounds $shape_hi

# the simulated values of every job, and the reference stages per corner
set sims [dict create]; set refs [dict create]
foreach m $meta log $logs {
    lassign $m kind cell c
    set name [expr {$kind eq "lib" ? "cleanq_${cell}_$c" : $kind eq "grid" ? "cleanq_shape_${cell}_$c" : "guard_shape_$cell"}]
    if {[catch {sim_values $log "$cell at $c ($kind)"} v]} { fail $name [lindex [split $v \n] 0]; continue }
    dict set sims $kind,$cell,$c $v
    if {$kind ne "damaged" && ![dict exists $refs $c]} { dict set refs $c $v }
}
dict for {c v} $refs {
    set r [ratio [dict get $v r] rw]; set f [ratio [dict get $v f] rw]
    set msg [format "hs33_inv_1 from the CLK ramp into hs33_inv_1 + 10 fF: shape fall %.2f, rise %.2f, bound %s" $r $f $bounds]
    if {[inbound $r] && [inbound $f]} { pass cleanq_refstage_$c $msg } else { fail cleanq_refstage_$c "$msg: a clean edge above the bound" }
}

# CELL at corner C against the Liberty LIB's OpenSTA path: per Q edge
# {ok text}; the text names the simulated and OpenSTA numbers
proc compare {v sta V} {
    global tol clk_slew
    set out [dict create]
    foreach {e oe} {r rise f fall} {
        set s [dict get $v $e]; set t [dict get $sta $oe]
        set ok [captured $s $oe $V]
        set txt [expr {$ok ? "" : [format "no clean capture (Q %.2f V before, %.2f V after); " [dict get $s q0] [dict get $s q1]]}]
        if {abs([dict get $t clkslew] - $clk_slew) > 1e-4} { set ok 0; append txt "OpenSTA's CLK slew [dict get $t clkslew], not $clk_slew; " }
        foreach {k what} {cq CLK->Q nx "next inverter"} {
            set sim [expr {[dict get $s $k] * 1e9}]; set lib [dict get $t $k]
            set err [expr {($lib - $sim) / $sim}]
            if {abs($err) > $tol} { set ok 0 }
            append txt [format "%s SPICE %.4f / OpenSTA %.4f ns (%s %%); " $what $sim $lib [pct $err]]
        }
        append txt [format "Q slew SPICE %.4f / OpenSTA %.4f ns (not checked); " [expr {[dict get $s sl] * 1e9}] [dict get $t qslew]]
        append txt [shape_text $s]
        if {![inbound [ratio $s w]]} { set ok 0; append txt " above the bound $bounds" }
        dict set out $oe [list $ok $txt]
    }
    return $out
}

set stas [dict create]
dict for {c l} $libs {
    lassign $l lib thr pvt
    dict for {cell fp} [lib_flops $lib] {
        if {![dict exists $sims lib,$cell,$c]} continue
        if {[catch {sta_path $lib $cell $fp sta_${cell}_$c} sta]} { fail cleanq_${cell}_$c [lindex [split $sta \n] 0]; continue }
        dict set stas $cell,$c $sta
        dict for {oe r} [compare [dict get $sims lib,$cell,$c] $sta [dict get $pvt vdd]] {
            lassign $r ok txt
            hatsel::limits::verdict cleanq_${cell}_${c}_q$oe $ok [expr {$ok ? $txt : "$txt -- beyond [expr {round($tol * 100)}] % or out of the shape bound"}] pass fail
        }
    }
}
# the grid's points: the shape of both Q edges (and the captures)
foreach k [dict keys $sims grid,*] {
    lassign [split $k ,] - cell p
    set v [dict get $sims $k]; set V [dict get [hatsel::spice::pvt $p] vdd]
    foreach {e oe} {r rise f fall} {
        set s [dict get $v $e]
        set txt [format "%s, CLK->Q %.4f ns, model %s" [shape_text $s] [expr {[dict get $s cq] * 1e9}] [dict get [hatsel::spice::pvt $p] model]]
        if {![captured $s $oe $V]} { fail cleanq_shape_${cell}_${p}_q$oe "no clean capture; $txt"; continue }
        set ok [inbound [ratio $s w]]
        hatsel::limits::verdict cleanq_shape_${cell}_${p}_q$oe $ok "$txt[expr {$ok ? ", bound" : " above the bound"}] $bounds" pass fail
    }
}

# ---- guards ---------------------------------------------------------------------
# The damaged extraction must fail the shape check on an edge whose
# undamaged shape (same corner) passes it.
if {[dict exists $sims damaged,$dcell,$dcorner] && [dict exists $sims lib,$dcell,$dcorner]} {
    set v [dict get $sims damaged,$dcell,$dcorner]; set v0 [dict get $sims lib,$dcell,$dcorner]
    set caught 0; set txt {}
    foreach {e oe} {r rise f fall} {
        set x [ratio [dict get $v $e] w]; set x0 [ratio [dict get $v0 $e] w]
        if {![inbound $x] && [inbound $x0]} { set caught 1 }
        lappend txt [format "Q %s %.3f (undamaged %.3f)" $oe $x $x0]
    }
    set txt "$dcell with Q through $rdmg to $cdmg at $dcorner: shape [join $txt {, }], bound $bounds"
    if {$caught} { pass guard_shape_$dcell "caught: $txt" } else { fail guard_shape_$dcell "not caught: $txt" }
}

# The damaged Liberties (the first corner's, every flop's arc): OpenSTA on
# each against the same simulation; each flop must fail the comparison the
# damage aims at (either Q edge beyond the tolerance).
if {[dict exists $libs $dcorner]} {
    lassign [dict get $libs $dcorner] lib thr pvt
    set fl [lib_flops $lib]
    foreach {g tables k what} {
        guard_lib_qslew {rise_transition fall_transition} nx "next inverter"
        guard_lib_cq {cell_rise cell_fall} cq CLK->Q
    } {
        set dl [file join $dir $g [file tail $lib]]
        if {[catch {damage_lib $lib $fl $tables 0.5 $dl} n] || $n != 2 * [dict size $fl]} { fail $g "[join $tables /] of [dict size $fl] flops: $n tables scaled"; continue }
        set caught {}; set missed {}
        dict for {cell fp} $fl {
            if {![dict exists $sims lib,$cell,$dcorner]} continue
            if {[catch {sta_path $dl $cell $fp ${g}_$cell} sta]} { lappend missed "$cell: [lindex [split $sta \n] 0]"; continue }
            set v [dict get $sims lib,$cell,$dcorner]; set errs {}; set hit 0
            foreach {e oe} {r rise f fall} {
                set sim [expr {[dict get $v $e $k] * 1e9}]; set x [dict get $sta $oe $k]
                set err [expr {($x - $sim) / $sim}]
                if {abs($err) > $tol} { set hit 1 }
                lappend errs "Q $oe [pct $err] %"
            }
            lappend [expr {$hit ? "caught" : "missed"}] "$cell ([join $errs {, }])"
        }
        set txt "[join $tables /] of the CLK->Q arcs x 0.5 in a copy of [file tail $lib], $what vs SPICE"
        if {[llength $missed] || ![llength $caught]} { fail $g "not caught for [join $missed {; }] ($txt; caught: [join $caught {; }])" } else { pass $g "caught for all [llength $caught]: $txt: [join $caught {; }]" }
    }
}

# Limit guards (issue 28): hs33_dff17's CLK->Q cell_rise at the first
# corner scaled in a copy so OpenSTA's CLK->Q lands 1.1 x the stated delay
# limit (docs/char.md) past the simulated one on each side (compare must
# fail Q rise) and 0.9 x inside (must pass it), each with OpenSTA's value
# checked to have landed where aimed.
if {[dict exists $libs $dcorner] && [dict exists $stas $dcell,$dcorner]} {
    lassign [dict get $libs $dcorner] lib thr pvt
    set fp [dict get [lib_flops $lib] $dcell]
    set v [dict get $sims lib,$dcell,$dcorner]
    set sim [expr {[dict get $v r cq] * 1e9}]
    set s0 [dict get $stas $dcell,$dcorner rise cq]
    set L [dict get [resim::stated delay] limit]
    set t [hatsel::spice::slurp $lib]
    foreach {k want} [list [expr {1 + 1.1 * $L}] 0 [expr {1 + 0.9 * $L}] 1 [expr {1 - 1.1 * $L}] 0 [expr {1 - 0.9 * $L}] 1] {
        set g limit_cleanq_delay_x[format %.2f $k]_[expr {$want ? "passes" : "fails"}]
        set dl [file join $dir $g [file tail $lib]]; file mkdir [file dirname $dl]
        if {[catch {
            hatsel::spice::write_file $dl [resim::lib_scale $t $dcell [list "pin ([dict get $fp q])" "related_pin : \"[dict get $fp clk]\";" "cell_rise ("] [expr {$k * $sim / $s0}]]
            set sta [sta_path $dl $dcell $fp $g]
        } err]} { fail $g $err; continue }
        set got [dict get $sta rise cq]
        lassign [dict get [compare $v $sta [dict get $pvt vdd]] rise] ok txt
        set msg [format "%s at %s, Q rise: SPICE CLK->Q %.5f ns, OpenSTA on the copy %.5f ns (x%.4f), stated limit %.0f %%: the comparison %s" \
            $dcell $dcorner $sim $got [expr {$got / $sim}] [expr {100 * $L}] [expr {$ok ? "passes" : "fails"}]]
        if {abs($got / ($k * $sim) - 1) > 2e-4} { fail $g "the damage missed its aim ($msg)"
        } elseif {$ok == $want} { pass $g "$msg, as stated" } else { fail $g "$msg; the stated limit wants [expr {$want ? "a pass" : "a FAIL"}]" }
    }
} else { fail limit_cleanq_delay "no OpenSTA path of $dcell at $dcorner to guard" }

hatsel::limits::unseen cleanq_ fail
puts [format "# test_cleanq: %d decks, %.1f s" [llength $jobs] [expr {([clock milliseconds] - $t_start) / 1000.0}]]
exit [expr {$::nfail ? 1 : 0}]
