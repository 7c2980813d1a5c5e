# The flip-flop benches (function, transparency, floating nodes) of
# bench/flops/grid.tcl for several flops at every grid point (the 15 PVT
# corners of the Liberty and each process at 3.0 / 3.3 / 3.6 V: 45 points),
# one Markdown table with a column per flop (make allcorners).
#   tclsh bench/flops/allgrid.tcl ?-cells LIST? ?-points all|ci|LIST? ?-drivers LIST? ?-jobs N? ?-md FILE?
# Cells default to every registered flop with the pins D CLK Q only (the
# grid bench has no RESET_B). The table is rewritten after each flop, so a
# run stopped half-way leaves the flops it finished. Exit status 1 if any
# point fails.
set here [file dirname [file normalize [info script]]]
source [file join $here grid.tcl]
if {[info commands ::hatsel::all_cells] eq ""} { source [file join [file dirname [file dirname $here]] tcl hatsel.tcl] }
source [file join [file dirname [file dirname $here]] tcl limits.tcl]
set ::allgrid_unseen {}
proc allgrid_unseen {name txt} { puts "FAIL allgrid $name: $txt"; lappend ::allgrid_unseen $name }

# The table of the flops in RES (cell -> grid::run result) into MD (if not
# ""); -> the number of failing point/driver runs
proc allgrid_write {res pts drivers jobs secs md} {
    set cells [dict keys $res]
    set bad 0
    # one row per point; per flop: pass/fail over the drivers, worst clock-to-Q
    set rows [grid::head $cells]
    set fails {}; set xfails {}
    foreach pt $pts {
        set row "| $pt |"
        foreach c $cells {
            set ok 1; set cr 0; set cf 0
            foreach drv $drivers {
                lassign [grid::summary [dict get $res $c $pt,$drv,]] o r f why
                # a known limit (tcl/limits.tcl) that still fails is an XFAIL
                set ::allgrid_v ""
                hatsel::limits::verdict allgrid_${c}_${pt}_$drv $o [string range $why 0 200] {allgrid_v pass} {allgrid_v fail} {allgrid_v xfail}
                lassign $::allgrid_v v txt
                if {$v eq "xfail"} { set ok 0; lappend xfails "$c $pt $drv: $txt" }
                if {$v eq "fail"} { set ok 0; incr bad; lappend fails "$c $pt $drv: $txt" }
                set cr [expr {max($cr, $r)}]; set cf [expr {max($cf, $f)}]
            }
            append row [format " %s | %.3f / %.3f |" [expr {$ok ? "pass" : [llength [lsearch -all -glob $xfails "$c $pt *"]] && ![llength [lsearch -all -glob $fails "$c $pt *"]] ? "known limit" : "FAIL"}] $cr $cf]
        }
        lappend rows $row
    }
    set text [list "# Flip-flops at the PVT grid" "" \
        "Made by \`make allcorners\` (bench/flops/allgrid.tcl, the benches of bench/flops/grid.tcl) on the extracted netlists (build/ext): at each of the [llength $pts] points (mos_tt/ss/ff/sf/fs x 3.0/3.3/3.6 V x -40/25/125 C; the 15 Liberty corners are the rows with each process at its nominal supply: tt/sf/fs 3.3 V, ss 3.0 V, ff 3.6 V) and for D from {$drivers}: function ($grid::nbits random bits at 50 MHz, D also toggling while CLK is high and while it is low), transparency, floating nodes (8 states, +-1 uA). pass = every check with every driver; clock-to-Q = the worst over the drivers and the random sequence (CLK pin 50 % to Q 50 %, 10 fF). hs33_dfrbp_1 (RESET_B) is not in this bench. Monte Carlo of hs33_dff17: docs/flops_grid_hs33_dff17.md." "" \
        {*}$rows "" "[llength $cells] flops, [expr {[llength $cells] * [llength $pts] * [llength $drivers]}] point/driver runs, $secs s with $jobs jobs."]
    if {[llength $fails]} { lappend text "" "Failures (the first check that failed at each point and driver):" "" {*}[lmap f $fails {string cat "- " $f}] }
    if {[llength $xfails]} { lappend text "" "Known limits (tcl/limits.tcl, named in the cell's datasheet), still failing as stated:" "" {*}[lmap f $xfails {string cat "- " $f}] }
    if {[llength $grid::retried]} { lappend text "" "Rerun with other integration options after ngspice stopped (timestep too small): $grid::retried" }
    foreach f $fails { puts "FAIL allgrid $f" }
    foreach f $xfails { puts "XFAIL allgrid $f" }
    if {$md ne ""} {
        set fh [open $md.tmp w]; puts $fh [join $text \n]; close $fh
        file rename -force $md.tmp $md
        puts "# wrote $md"
    }
    return $bad
}

# the verdict of one point/driver run: ::allgrid_v {pass|fail|xfail text}
proc allgrid_v {v name txt} { set ::allgrid_v [list $v $txt] }

proc allgrid_main {argv} {
    set o [dict create -cells "" -points all -drivers {ideal inv1} -jobs 3 -md ""]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "hatsel: allgrid: unknown option $k (allowed: [dict keys $o])"; return 2 }
        dict set o $k $v
    }
    set cells [dict get $o -cells]
    if {![llength $cells]} {
        foreach c [::hatsel::all_cells] {
            set e [dict get $::hatsel::registry [lindex [::hatsel::parse_name $c] 0]]
            if {[dict exists $e seq] && [dict get $e seq] ne "" && [lsort [dict get $e pins]] eq [lsort {D CLK Q VDD VSS}]} { lappend cells $c }
        }
    }
    set drivers [dict get $o -drivers]
    if {[catch {set pts [grid::points [dict get $o -points]]} e]} { puts stderr $e; return 2 }
    set t0 [clock seconds]
    set res [dict create]
    set k 0
    set bad 0
    foreach c $cells {
        incr k
        set net [file join $flops::root build ext $c.spice]
        if {![file exists $net]} { puts stderr "hatsel: no extracted netlist $net: run make extract"; return 1 }
        puts "# flop $k of [llength $cells] $c: [llength $pts] points x {$drivers}, elapsed [expr {[clock seconds] - $t0}] s"
        flush stdout
        dict set res $c [grid::run $c $net allgrid_$c $pts $drivers {function transp float} {""} [dict get $o -jobs]]
        set bad [allgrid_write $res $pts $drivers [dict get $o -jobs] [expr {[clock seconds] - $t0}] [dict get $o -md]]
    }
    # a known limit of a flop run at every point whose run did not happen
    if {[dict get $o -points] eq "all"} {
        foreach c $cells { hatsel::limits::unseen allgrid_${c}_ {allgrid_unseen} }
    }
    incr bad [llength $::allgrid_unseen]
    puts [expr {$bad ? "hatsel: allgrid: $bad point/driver runs failed" : "hatsel: allgrid: every flop passes at every point but its known limits (tcl/limits.tcl) ([expr {[clock seconds] - $t0}] s)"}]
    return [expr {$bad ? 1 : 0}]
}
exit [allgrid_main $argv]
