# Count the masters of the routed block and check that every cell of the
# library (every MACRO of SC_LEF: logic, tap and fill) is placed at least once
# (REQUIRE_ALL=1; with 0 only that every master is a library cell), and
# that every input pin of every instance is on a signal net.
# Prints the area and utilisation figures of the block reports.
#   openroad -exit flow/masters.tcl   (env: ODB, SC_LEF, REQUIRE_ALL)
read_db $::env(ODB)
set block [ord::get_db_block]
set fh [open $::env(SC_LEF)]; set lef [read $fh]; close $fh
set want {}
foreach {- c} [regexp -all -inline -line {^MACRO (\S+)} $lef] { lappend want $c }
set want [lsort $want]
# Every MACRO is required. A missing cell's known reason (not in the typ
# Liberty: the flow cannot time it; a pin in flow/unroutable.txt) is named
# in the FAIL line; it does not excuse the cell.
set why_missing {}
if {[info exists ::env(LIB)] && [file readable $::env(LIB)]} {
  set fh [open $::env(LIB)]; set lib [read $fh]; close $fh
  foreach c $want { if {[string first "cell ($c)" $lib] < 0} { dict set why_missing $c "not in [file tail $::env(LIB)]" } }
}
set uf [file join [file dirname [info script]] unroutable.txt]
if {[file readable $uf]} {
  set fh [open $uf]; set ut [read $fh]; close $fh
  foreach l [split $ut \n] {
    if {[regexp {^\s*#} $l] || [llength $l] < 2} continue
    dict set why_missing [lindex $l 0] "pin [lindex $l 1] unroutable, flow/unroutable.txt"
  }
}
# the router's antenna repair (repair_antennas, no cell named in ORFS)
# inserts the CORE ANTENNACELL master: it must be hs33_antenna and only it
if {"hs33_antenna" in $want} {
  set ant {}
  foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] { if {[$m getType] eq "CORE_ANTENNACELL"} { lappend ant [$m getName] } }
  }
  if {$ant eq "hs33_antenna"} { puts "PASS antenna_cell: hs33_antenna is the only CORE ANTENNACELL master (the diode of repair_antennas)" } \
  else { puts "FAIL antenna_cell: CORE ANTENNACELL masters in the block's database: [expr {[llength $ant] ? $ant : {none}}], want hs33_antenna" }
}
array set n {}
set floating {}
set cell_area 0.0; set std_area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set name [$m getName]
  incr n($name)
  # every input pin on a signal net: a cell hanging on no net (an antenna
  # diode on none, a gate input left open) is not part of the circuit
  foreach it [$inst getITerms] {
    set mt [$it getMTerm]
    if {[$mt getSigType] in {POWER GROUND} || [$mt getIoType] ne "INPUT"} continue
    set net [$it getNet]
    if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} { lappend floating "[$inst getName]/[$mt getName] ($name)" }
  }
  set a [expr {[$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
  set cell_area [expr {$cell_area + $a}]
  # decaps are filler too (FILL_CELLS): they fill what the cells leave
  if {![string match hs33_fill_* $name] && ![string match hs33_decap_* $name]} { set std_area [expr {$std_area + $a}] }
}
set die [$block getDieArea]; set core [$block getCoreArea]
set dw [expr {[$die dx] / double($dbu)}]; set dh [expr {[$die dy] / double($dbu)}]
set cw [expr {[$core dx] / double($dbu)}]; set ch [expr {[$core dy] / double($dbu)}]
puts [format "area: die %.2f x %.2f um = %.1f um2, core %.2f x %.2f um = %.1f um2" $dw $dh [expr {$dw*$dh}] $cw $ch [expr {$cw*$ch}]]
puts [format "area: cells without fill and decap %.1f um2, utilisation %.1f %% of the core; with them %.1f um2 (%.1f %%)" \
  $std_area [expr {100*$std_area/($cw*$ch)}] $cell_area [expr {100*$cell_area/($cw*$ch)}]]
set total 0
foreach name [lsort [array names n]] { puts [format "master %-16s %5d" $name $n($name)]; incr total $n($name) }
puts "master total            [format %5d $total]"
set missing {}
foreach c $want {
  if {[info exists n($c)]} continue
  lappend missing [expr {[dict exists $why_missing $c] ? "$c ([dict get $why_missing $c])" : $c}]
}
set foreign {}
foreach c [array names n] { if {$c ni $want} { lappend foreign $c } }
set all [expr {![info exists ::env(REQUIRE_ALL)] || $::env(REQUIRE_ALL)}]
set nlef [llength $want]; set nin [expr {$nlef - [llength $missing]}]
if {!$all} {
  if {[llength $missing]} { puts "master not placed: [join $missing { }]" }
  set missing {}
}
set lefname [file tail $::env(SC_LEF)]
if {[llength $missing] || [llength $foreign] || [llength $floating]} {
  set why {}
  if {[llength $missing]} { lappend why "not placed: [join $missing {, }]" }
  if {[llength $foreign]} { lappend why "not in the library: [join $foreign { }]" }
  if {[llength $floating]} { lappend why "input pins on no signal net: [join $floating {, }]" }
  puts "FAIL masters: $nin of $nlef MACROs of $lefname placed; [join $why {; }]"
} elseif {$all} {
  puts "PASS masters: all $nlef MACROs of $lefname placed, every input pin on a signal net ([join $want { }])"
} else {
  puts "PASS masters: [llength [array names n]] masters, all library cells, every input pin on a signal net"
}
