# Committed datasheets equal their regeneration (issue 27):
#   tclsh tests/test_datasheets.tcl REGEN
# REGEN is the folder a make report run wrote into (HATSEL_VIEWS=REGEN tclsh
# tcl/report.tcl; tests/test_user.sh runs it and calls this script). For
# every cell of the registry, docs/cells/<cell>.md and .png must equal
# REGEN/docs/cells/<cell>.md and .png, and docs/library.md must equal
# REGEN/docs/library.md: a difference FAILs naming the file and its first
# differing line, committed beside regenerated (the .png: its first
# differing byte; the pictures are drawn without anti-aliasing into an
# indexed PNG with no time stamp, so they regenerate byte for byte). A
# committed file under docs/cells that belongs to no cell (stale) FAILs, and
# so does a cell without its .md or .png. One PASS/FAIL line per file.
# $DATASHEET_DOCS stands for docs/ (the committed files read from a damaged
# copy: checks/mutate_datasheets.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/hatsel.tcl
if {[llength $argv] != 1} { puts "FAIL datasheets_usage: tclsh tests/test_datasheets.tcl REGEN"; exit 1 }
set regen [lindex $argv 0]
set docs [expr {[info exists ::env(DATASHEET_DOCS)] && $::env(DATASHEET_DOCS) ne "" ? $::env(DATASHEET_DOCS) : "docs"}]

# bytes, or (for the message) UTF-8 text with its line ends as they are
proc slurp {f {binary 1}} {
    set fh [open $f]
    if {$binary} { fconfigure $fh -translation binary } else { fconfigure $fh -translation lf -encoding utf-8 }
    set t [read $fh]; close $fh
    return $t
}
proc show {s} {
    if {$s eq "\x00end"} { return "(end of file)" }
    set s [string map {\r \\r} $s]
    if {[string length $s] > 160} { set s "[string range $s 0 156]..." }
    return '$s'
}
# Compare the committed file REL (under docs/) with its regeneration.
proc compare {rel binary} {
    global docs regen
    set c [file join $docs $rel]; set r [file join $regen docs $rel]
    set name datasheet_[file tail $rel]
    if {![file exists $c]} { puts "FAIL $name: no committed $c (a cell without its datasheet)"; return }
    if {![file exists $r]} { puts "FAIL $name: the report wrote no $r"; return }
    set a [slurp $c]; set b [slurp $r]
    if {$a eq $b} { puts "PASS $name ($c = its regeneration)"; return }
    if {$binary} {
        # the first differing byte: halve the span until it is one byte
        set lo 0; set hi [expr {min([string length $a], [string length $b])}]
        while {$lo < $hi} {
            set mid [expr {($lo + $hi) / 2}]
            if {[string range $a $lo $mid] eq [string range $b $lo $mid]} { set lo [expr {$mid + 1}] } else { set hi $mid }
        }
        puts "FAIL $name: $c differs from its regeneration $r at byte $lo ([string length $a] vs [string length $b] bytes committed vs regenerated)"
        return
    }
    set la [split [slurp $c 0] \n]; set lb [split [slurp $r 0] \n]
    for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
        set x [expr {$i < [llength $la] ? [lindex $la $i] : "\x00end"}]
        set y [expr {$i < [llength $lb] ? [lindex $lb $i] : "\x00end"}]
        if {$x ne $y} { break }
    }
    if {$x eq $y} {
        # the texts agree and the bytes do not: an encoding difference
        puts "FAIL $name: $c differs from its regeneration $r in its bytes, not in its text (line ends or encoding)"
        return
    }
    puts "FAIL $name: $c line [expr {$i + 1}]: committed [show $x] vs regenerated [show $y] ($r)"
}

set want {}
foreach c [hatsel::all_cells] {
    foreach x {md png} { lappend want $c.$x; compare cells/$c.$x [expr {$x eq "png"}] }
}
compare library.md 0
# stale: a file under docs/cells that no cell writes (a hidden one too)
set d [file join $docs cells]
foreach f [lsort [concat [glob -nocomplain -directory $d *] [glob -nocomplain -types hidden -directory $d *]]] {
    if {[file tail $f] ni [concat $want . ..]} { puts "FAIL datasheet_stale_[file tail $f]: $f belongs to no cell of the registry (stale; delete it or register its cell)" }
}
