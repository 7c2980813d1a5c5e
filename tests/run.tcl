# HATSEL test runner: tclsh tests/run.tcl
# Builds everything from source into build/ (stages timed), runs every test
# script (each prints "PASS name" / "FAIL name: why"), and ends with the line
# "N passed, N failed".
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set ::pass 0; set ::fail 0; set ::stages {}; set ::xfails {}
set t_all [clock milliseconds]

proc elapsed {t} { format %.1f [expr {([clock milliseconds] - $t) / 1000.0}] }
# CPU seconds of the finished children (user + sys, from /proc): a stage's
# CPU is what a 2-core machine pays for it, whatever the cores here.
proc child_cpu {} {
    if {[catch {open /proc/[pid]/stat} f]} { return 0 }
    set s [read $f]; close $f
    set f [split [string range $s [expr {[string last ")" $s] + 2}] end] " "]
    return [expr {([lindex $f 13] + [lindex $f 14]) / 100.0}]
}

# Run a shell command, stream its PASS/FAIL lines, count them; a command that
# exits non-zero without any FAIL line, or that prints no PASS/FAIL line at
# all, counts as one failure named NAME (a step that checked nothing is not
# a pass).
proc run {name cmd} {
    set t [clock milliseconds]
    set c [child_cpu]
    puts "== $name ([clock format [clock seconds] -format %H:%M:%S])"
    flush stdout
    set log [file join build logs $name.log]
    file mkdir [file dirname $log]
    set rc [catch {exec sh -c "$cmd" > $log 2>@1} err]
    set fh [open $log]; set txt [read $fh]; close $fh
    set nf 0; set np 0
    foreach line [split $txt \n] {
        if {[regexp {^XFAIL } $line]} { puts "  $line"; lappend ::xfails $line; continue }
        if {[regexp {^(PASS|FAIL) } $line]} {
            puts "  $line"
            if {[string match PASS* $line]} { incr ::pass; incr np } else { incr ::fail; incr nf }
        }
    }
    if {$rc && !$nf} {
        incr ::fail
        puts "  FAIL $name: exit status non-zero, see $log"
        puts [join [lrange [split [string trim $txt] \n] end-8 end] \n]
    }
    if {!$rc && !$np && !$nf} {
        incr ::fail
        puts "  FAIL $name: printed no PASS/FAIL line (exit 0), see $log"
    }
    lappend ::stages [list $name [elapsed $t] [format %.0f [expr {[child_cpu] - $c}]]]
    flush stdout
}

# tclsh tests/run.tcl -selftest: the runner's own guard (checks/mutate_pipeline.tcl)
if {[lindex $argv 0] eq "-selftest"} {
    set want {silent {0 1} crash {1 1} missing {0 1} xfail {1 0} xfailonly {0 1} good {1 0}}
    set bad {}
    foreach {name cmd} {
        silent  {true}
        crash   {echo "PASS selftest_before_crash"; exit 3}
        missing {sh tests/no_such_test.sh}
        xfail   {echo "PASS selftest_beside"; echo "XFAIL selftest_known: still failing"}
        xfailonly {echo "XFAIL selftest_known: still failing"}
        good    {echo "PASS selftest_good"}
    } {
        set p0 $::pass; set f0 $::fail
        run selftest_$name $cmd
        set got [list [expr {$::pass - $p0}] [expr {$::fail - $f0}]]
        if {$got ne [dict get $want $name]} { lappend bad "$name counted $got (pass fail), want [dict get $want $name]" }
    }
    if {[llength $bad]} { puts "FAIL runner_selftest: [join $bad {; }]"; exit 1 }
    set ::xfails {}
    puts "PASS runner_selftest (a silent step, a crash after a PASS and a missing script each count as a FAIL; an XFAIL is neither a PASS nor a FAIL, and a step with XFAILs only is a FAIL)"
    exit 0
}

set steps {
    setup      {sh tests/setup.sh}
    rules      {tclsh tests/test_rules.tcl}
    limits     {tclsh tests/test_limits.tcl}
    pvt        {tclsh tests/test_pvt.tcl}
    case_lib_pvt {python3 ../shared/cases/c-lib-pvt/check.py}
    cells      {make -s cells >/dev/null 2>&1 && echo "PASS cells_build" || echo "FAIL cells_build: make cells failed"}
    extract    {make -s extract >/dev/null 2>&1 && echo "PASS extract" || echo "FAIL extract: make extract failed"}
    views      {sh tests/test_views.sh}
    template   {sh tests/test_template.sh}
    badinput   {sh tests/test_badinput.sh}
    user       {sh tests/test_user.sh}
    ties       {tclsh tests/test_ties.tcl}
    function   {tclsh tests/test_function.tcl}
    arcs       {tclsh tests/test_arcs.tcl}
    vtiming    {tclsh tests/test_vtiming.tcl}
    case_verilog_timing {python3 ../shared/cases/c-verilog-timing/check.py}
    case_lib_slewcorner {python3 ../shared/cases/c-lib-slewcorner/check.py}
    case_datasheet {python3 ../shared/cases/c-datasheet/check.py}
    libregen   {tclsh tests/test_libregen.tcl}
    corners    {tclsh tests/test_corners.tcl}
    search     {tclsh tests/test_search.tcl}
    merge      {tclsh tests/test_merge.tcl}
    step       {tclsh tests/test_step.tcl}
    noext      {tclsh tests/test_noext.tcl}
    drc        {sh tests/test_drc.sh}
    lvs        {sh tests/test_lvs.sh}
    netgen     {sh tests/test_netgen.sh}
    case_netgen_props {python3 ../shared/cases/c-netgen-props/check.py}
    xor        {bash tests/test_xor.sh}
    guards     {tclsh checks/mutate.tcl}
    block      {make -s block REPORT=build/block/block.md}
}
# a missing test script is a FAIL (tclsh cannot open it), never a silent skip
foreach f {test_char.tcl test_seq.tcl test_flops_circuit.tcl test_latchlib.tcl test_resetlib.tcl test_latch.tcl test_newflops.tcl test_flopgrid.tcl test_cleanq.tcl} { lappend steps [file rootname $f] "tclsh tests/$f" }
lappend steps test_power {tclsh tests/test_power.tcl}
lappend steps test_synth_flops {sh tests/test_synth_flops.sh}
lappend steps test_synth_latch {tclsh tests/test_synth_latch.tcl}
foreach {name cmd} $steps { run $name $cmd }

puts "\nstage times (s): wall, CPU"
foreach s $::stages { puts [format "  %-18s %7s %7s" {*}$s] }
puts "total [elapsed $t_all] s wall, [format %.0f [child_cpu]] s CPU on [exec env -u OMP_NUM_THREADS nproc] cores"
# known limits (tcl/limits.tcl): checks a cell still fails as stated, named
# in its datasheet; neither a pass nor a failure of the run
if {[llength $::xfails]} {
    puts "known limits still failing as stated ([llength $::xfails], tcl/limits.tcl):"
    foreach x $::xfails { puts "  $x" }
}
puts "$::pass passed, $::fail failed"
exit [expr {$::fail ? 1 : 0}]
