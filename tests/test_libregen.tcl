# Liberty regenerated from source equals the committed lib/: the whole
# library is re-characterized from the extracted netlists into build/regen/lib
# (the same command as make lib) and compared line by line; a difference
# prints the cell, the group and both values. The pool size is $HATSEL_JOBS,
# else the machine's cores. Corners: $CORNERS, else every committed file
# lib/hs33_<corner>.lib (typ, slow and fast: each about 700-900 CPU s, the
# largest stage of the test run), so that a wrong number in any committed
# file fails the run (issue 19). The characterizer itself is checked against
# independent benches (tests/test_char.tcl, test_seq.tcl, test_power.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/libdiff.tcl
if {[info exists ::env(CORNERS)]} { set corners $::env(CORNERS) } else {
    set corners [lmap f [lsort [glob -nocomplain lib/hs33_*.lib]] { regsub {^hs33_(.*)\.lib$} [file tail $f] {\1} }]
    if {![llength $corners]} { puts "FAIL lib_regen: no committed lib/hs33_*.lib"; exit 1 }
}
set out build/regen/lib
file delete -force $out; file mkdir $out
set t [clock milliseconds]
if {[catch {exec tclsh tcl/charlib.tcl -corners $corners -out $out 2>@1} log]} {
    puts "FAIL lib_regenerate: charlib failed: [string range $log end-600 end]"
    exit 1
}
puts "# regenerated in [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]] s"
foreach c $corners {
    set d [hatsel::libdiff::diff lib/hs33_$c.lib $out/hs33_$c.lib]
    if {![llength $d]} {
        puts "PASS lib_regen_equal_$c"
    } else {
        puts "FAIL lib_regen_equal_$c: [llength $d] differing lines; first: [lindex $d 0 0]: committed '[lindex $d 0 1]' regenerated '[lindex $d 0 2]'"
    }
}
