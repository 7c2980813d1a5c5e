# The synthesized block on HATSEL beside the same RTL on the kit's
# sg13g2_stdcell: cell area and instance count from the two Yosys stat
# reports (ORFS synth_stat.txt), as a Markdown section on stdout.
#   tclsh flow/compare.tcl OURS_synth_stat.txt KIT_synth_stat.txt
lassign $argv ours kit
set goal 1.25
proc stat {f} {
    set h [open $f]; set t [read $h]; close $h
    set d [dict create cells 0 area 0 seq 0 types {}]
    foreach l [split $t \n] {
        if {[regexp {^\s*(\d+)\s+\S+\s+cells$} $l -> n]} { dict set d cells $n }
        if {[regexp {^\s*(\d+)\s+(\S+)\s+((hs33|sg13g2)_\S+)$} $l -> n a c]} { dict lappend d types [list $c $n $a] }
        if {[regexp {Chip area for module .*: (\S+)} $l -> a]} { dict set d area $a }
        if {[regexp {used for sequential elements: (\S+)} $l -> a]} { dict set d seq $a }
    }
    if {![dict get $d cells] || ![dict get $d area]} { error "compare: no cell count or area in $f" }
    return $d
}
set o [stat $ours]; set k [stat $kit]
set ra [expr {[dict get $o area] / [dict get $k area]}]
set rc [expr {double([dict get $o cells]) / [dict get $k cells]}]
puts "### HATSEL against the kit's sg13g2_stdcell (the same RTL and SDC, ORFS synthesis)\n"
puts "| library | instances | cell area (um2) | of which flops (um2) | logic, the rest (um2) | cell types |"
puts "|---|--:|--:|--:|--:|--:|"
foreach {name d} [list "HATSEL hs33 (3.3 V thick oxide)" $o "kit sg13g2_stdcell (1.2 V)" $k] {
    puts [format "| %s | %d | %.1f | %.1f | %.1f | %d |" $name [dict get $d cells] [dict get $d area] [dict get $d seq] \
        [expr {[dict get $d area] - [dict get $d seq]}] [llength [dict get $d types]]]
}
puts [format "| ratio HATSEL / kit | %.2f | %.2f | %.2f | %.2f | |" $rc $ra [expr {[dict get $o seq] / max(1e-9, [dict get $k seq])}] \
    [expr {([dict get $o area] - [dict get $o seq]) / max(1e-9, [dict get $k area] - [dict get $k seq])}]]
puts ""
puts [format "Cell-area ratio %.2f against the goal of %.2f or less: %s." $ra $goal \
    [expr {$ra <= $goal ? "met" : "not met"}]]
puts "Both are synthesis results (Yosys/ABC with each platform's own settings,"
puts "before placement); the HATSEL block's routed figures are in the area table above."
puts ""
# what ABC picked: count and total area of each cell, largest area first
proc used {d} {
    join [lmap x [lsort -real -decreasing -index 2 [dict get $d types]] {format "%s %d (%.0f)" {*}$x}] {, }
}
puts "Cells picked, count (total um2), largest area first:"
puts ""
puts "- HATSEL: [used $o]."
puts "- kit: [used $k]."
