# Liberty regenerated from source equals the committed lib/: the whole
# library is re-characterized from the extracted netlists into build/regen/lib
# (the same command as make lib) and compared line by line; a difference
# prints the cell, the group and both values. The pool size is $HATSEL_JOBS,
# else the machine's cores. Corners: $CORNERS, else typ alone: one corner is
# 1300-1500 CPU s, all three would be most of the test run's budget on two
# cores. The slow and fast files are checked in the test run against an
# independent re-simulation (tests/test_char.tcl, tests/test_seq.tcl);
# `make libregen` regenerates and compares all three committed corners.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/libdiff.tcl
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C"}]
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
