# CI subset of the flip-flop PVT grid and Monte Carlo (issue 9; the full
# run is `make flopgrid CELL=hs33_dff17`): the grid's 8 corner points (mos_sf
# and mos_fs, 3.0 / 3.6 V, -40 / 125 C) with D driven by an ideal source and
# by hs33_inv_1 (function over 24 random bits with D toggling in both clock
# phases, transparency; floating nodes with the ideal driver), then 4
# mismatch samples at tt and at the slowest of those points. Fails if any
# point or sample fails, or if the samples do not differ (clock-to-Q spread).
# hs33_dff17's known limit under mismatch (tcl/limits.tcl: sample 154 at
# mos_fs 3.0 V -40 C, D from hs33_inv_1) runs too: XFAIL while it fails.
#   tclsh tests/test_flopgrid.tcl ?CELL? ?NETFILE?
# NETFILE defaults to build/ext/CELL.spice (the CDL before layout exists).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/flops/grid.tcl
lassign $argv cell net
if {$cell eq ""} { set cell hs33_dff17 }
if {$net eq ""} { set net build/ext/$cell.spice }
if {![file exists $net]} { set net cdl/$cell.cdl }
if {![file exists $net]} { puts "FAIL flopgrid_$cell: no netlist $net"; exit 1 }
set net [file normalize $net]
if {[file extension $net] eq ".cdl"} { set net [flops::cdl2spice $net [file join $flops::root build flops $cell.spice]] }
set grid::nbits 24
set nfail 0
set t0 [clock seconds]
set pts [grid::points ci]
puts "# $cell from [file tail $net]: [llength $pts] points"
set res [grid::run $cell $net ci_$cell $pts {ideal inv1} {function transp} {""} 2]
dict for {k v} [grid::run $cell $net ci_${cell}_fl $pts ideal float {""} 2] { dict lappend res $k {*}$v }
foreach pt $pts {
    foreach drv {ideal inv1} {
        set vs [dict get $res $pt,$drv,]
        lassign [grid::summary $vs] ok cr cf why
        set checks [lsort -unique [lmap v $vs {lindex $v 0}]]
        if {$ok} {
            puts [format "PASS flopgrid_%s_%s_%s (%s; clock-to-Q %.3f / %.3f ns)" $cell $pt $drv [join $checks ,] $cr $cf]
        } else { puts "FAIL flopgrid_${cell}_${pt}_$drv: [string range $why 0 200]"; incr nfail }
    }
}
# Monte Carlo: 4 samples at tt and at the slowest CI point
set worst [grid::worst $res $pts {ideal inv1}]
set seeds {1 2 3 4}
foreach p [list tt_3p30V_25C $worst] {
    set r [grid::run $cell $net ci_${cell}_mc $p ideal function $seeds 2 1]
    lassign [grid::mc_summary $r $p ideal $seeds] nf n sr sf why
    if {$nf} { puts "FAIL flopgrid_mc_${cell}_$p: $nf of $n samples failed: $why"; incr nfail; continue }
    # each sample must be a different draw: the clock-to-Q values differ
    lassign $sr m sd lo hi
    if {$hi - $lo > 1e-4} {
        puts [format "PASS flopgrid_mc_%s_%s (%d samples, clock-to-Q rise %.4f-%.4f ns)" $cell $p $n $lo $hi]
    } else { puts "FAIL flopgrid_mc_${cell}_$p: samples identical (clock-to-Q $lo-$hi ns): mismatch not drawn"; incr nfail }
}
# the known limit of hs33_dff17 under mismatch (tcl/limits.tcl): sample
# 154 at mos_fs 3.0 V -40 C with D from hs33_inv_1, an XFAIL while it fails
if {$cell eq "hs33_dff17"} {
    source tcl/limits.tcl
    set p fs_3p00V_m40C
    set r [grid::run $cell $net ci_${cell}_mc154 $p inv1 function {154} 2 1]
    lassign [grid::mc_summary $r $p inv1 {154}] nf n sr sf why
    set pr {apply {{n t} { puts "PASS $n ($t)" }}}
    set fr {apply {{n t} { puts "FAIL $n: $t"; incr ::nfail }}}
    hatsel::limits::verdict flopgrid_mc_${cell}_${p}_inv1_s154 [expr {$nf == 0}] \
        [expr {$nf ? [string range [lindex $why 0] 0 160] : "sample 154 passes"}] $pr $fr
    hatsel::limits::unseen flopgrid_ $fr
}
if {[llength $grid::retried]} { puts "# NOTE rerun after ngspice stopped: $grid::retried" }
puts "# flopgrid CI subset: [expr {[clock seconds] - $t0}] s"
exit [expr {$nfail ? 1 : 0}]
