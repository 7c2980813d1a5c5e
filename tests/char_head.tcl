# The common head of the tests that call the characterizer's procs
# (tests/test_search.tcl, tests/test_step.tcl): the repository as working
# folder, PDK_ROOT, tcl/char.tcl, PASS/FAIL printers (::nfail counts FAILs).
cd [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/char.tcl
set ::nfail 0
proc pass {n m} { puts "PASS $n ($m)" }
proc fail {n m} { incr ::nfail; puts "FAIL $n: $m" }
