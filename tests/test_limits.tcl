# The known-limits verdict (tcl/limits.tcl) on its own: a known limit that
# still fails is an XFAIL (neither pass nor fail), one that passes is a
# FAIL, an unknown check keeps its PASS/FAIL, and a known limit whose check
# never ran is a FAIL. Every entry names a registered cell and an issue.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/hatsel.tcl
source tcl/limits.tcl
set ::nfail 0
proc pass {n m} { puts "PASS $n ($m)" }
proc fail {n m} { incr ::nfail; puts "FAIL $n: $m" }
# a recorder standing in for a test's printers
proc rec {kind n m} { lappend ::got $kind }
proc run {name ok} {
    set ::got {}
    hatsel::limits::verdict $name $ok txt {rec pass} {rec fail} {rec xfail}
    return $::got
}
set k [lindex [dict keys $hatsel::limits::known] 0]
if {$k eq ""} { puts "PASS limits_none (no known limit)"; exit 0 }
foreach {what name ok want} [list \
    known_still_fails $k 0 xfail \
    known_passes      $k 1 fail \
    unknown_passes    no_such_check 1 pass \
    unknown_fails     no_such_check 0 fail] {
    set got [run $name $ok]
    if {$got eq $want} { pass limits_$what "$name ok=$ok -> [list $got]" } else { fail limits_$what "$name ok=$ok gave [list $got], want [list $want]" }
}
# an entry whose check never ran
set hatsel::limits::seen {}
set ::got {}
hatsel::limits::unseen $k {rec fail}
if {$::got eq "fail"} { pass limits_unseen "$k not run -> FAIL" } else { fail limits_unseen "$k not run gave [list $::got]" }
# every entry: a registered cell, an issue number, a reason
dict for {n v} $hatsel::limits::known {
    lassign $v cell issue why du
    if {[catch {hatsel::parse_name $cell}] || ![string is integer -strict $issue] || [string length $why] < 40 || $du ni {"" dont_use}} {
        fail limits_entry_$n "cell '$cell', issue '$issue', reason of [string length $why] characters"
    } else { pass limits_entry_$n "$cell, issue $issue" }
}
exit [expr {$::nfail ? 1 : 0}]
