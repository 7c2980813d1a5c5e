# Broken pipelines (sourced by checks/mutate.tcl, issue 13): each guard
# breaks one check's own pipeline on purpose - no report folder, a crashing
# tool, a stale report or log, a missing extraction - and is "caught" only
# if the check then FAILs (or its catch-counting refuses to count a catch).
set pd build/mutate/pipeline; file delete -force $pd; file mkdir $pd
proc exit_of {cmd} {
    # run CMD in sh; returns {status output}
    set rc [catch {exec sh -c $cmd 2>@1} out opts]
    set st [expr {$rc ? ([lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 99) : 0}]
    return [list $st $out]
}
proc first_fail {out} { string range [lindex [regexp -inline -line {^FAIL .*$} $out] 0] 0 110 }
set cell1 [lindex [sh "tclsh tcl/list_cells.tcl"] 0]

# ---- DRC ------------------------------------------------------------------
# 1. no report folder, and a folder with no report
file mkdir $pd/drc_empty
foreach {g dir} [list drc_no_folder $pd/drc_none drc_empty_folder $pd/drc_empty] {
    set t [clock milliseconds]
    lassign [exit_of "python3 checks/drc_report.py $dir"] st out
    record $g - drc_report $t [list [expr {$st == 2 && [regexp -line {^FAIL drc_run} $out]}] "exit $st: [first_fail $out]"]
}
# 2. a rule table that crashes: run_drc.py (parallel mode, two tables) with a
#    klayout that fails on the metal1 table only; run_drc.py logs it and
#    exits 0 on the merged report of the other table. A control run without
#    the crash must pass, so the FAIL is the crash's.
set real [string trim [sh "command -v klayout"]]
file mkdir $pd/fakebin
set fh [open $pd/fakebin/klayout w]
puts $fh "#!/bin/sh\ncase \"\$*\" in *tables=metal1*) echo 'fake klayout: crash' >&2; exit 1;; esac\nexec $real \"\$@\""
close $fh; file attributes $pd/fakebin/klayout -permissions 0755
set gds [file normalize build/gds/hs33_inv_1.gds]
proc table_run {dir path} {
    global PY KDRC gds pd
    close [open $pd/$dir.start w]
    lassign [exit_of "PATH=$path $PY $KDRC --path=$gds --topcell=hs33_inv_1 --run_dir=$pd/$dir --no_density --table=activ --table=metal1 --mp=2 > $pd/$dir.log 2>&1"] st
    exit_of "python3 checks/drc_report.py --since $pd/$dir.start --status $st --tables 'activ metal1' $pd/$dir"
}
set t [clock milliseconds]
lassign [table_run drc_good $::env(PATH)] st0 out0
lassign [table_run drc_crash [file normalize $pd/fakebin]:$::env(PATH)] st out
record drc_table_crashed hs33_inv_1 drc_report $t [list [expr {$st0 == 0 && $st == 2 && [string match "*metal1*" $out]}] \
    "control exit $st0; crash exit $st: [first_fail $out]"]
# 3. a stale report: the good run's folder read against a later start
set t [clock milliseconds]
after 20; close [open $pd/late.start w]
lassign [exit_of "python3 checks/drc_report.py --since $pd/late.start $pd/drc_good"] st out
record drc_stale_report hs33_inv_1 drc_report $t [list [expr {$st == 2 && [string match "*older than*" $out]}] "exit $st: [first_fail $out]"]
# 4. the tool fails: run_drc.py on a layout that is not there (it exits 1
#    before writing anything), and a clean report read with status 1
set t [clock milliseconds]
close [open $pd/bad.start w]
lassign [exit_of "$PY $KDRC --path=$pd/no_such.gds --topcell=hs33_inv_1 --run_dir=$pd/drc_badgds --no_density --mp=2 > $pd/drc_badgds.log 2>&1"] stt
lassign [exit_of "python3 checks/drc_report.py --since $pd/bad.start --status $stt $pd/drc_badgds"] st out
lassign [exit_of "python3 checks/drc_report.py --status 1 --tables 'activ metal1' $pd/drc_good"] st2 out2
record drc_tool_failed - drc_report $t [list [expr {$stt != 0 && $st == 2 && $st2 == 2}] \
    "run_drc.py exit $stt -> [first_fail $out]; a clean report with status 1 -> exit $st2"]
# 5. mkarray fails (no cell GDS) over a previous clean run's folders:
#    tests/test_drc.sh must FAIL every line and read no old report
set t [clock milliseconds]
set b $pd/drc_mkarray; file mkdir $b/gds $b/signoff
foreach k {alone abut} { file copy $pd/drc_good $b/signoff/drc_$k }
lassign [exit_of "DRC_B=$b DRC_MP=2 sh tests/test_drc.sh"] st out
set np [regexp -all -line {^PASS} $out]; set nf [regexp -all -line {^FAIL} $out]
record drc_mkarray_failed - test_drc $t [list [expr {$np == 0 && $nf >= 3}] "$np PASS, $nf FAIL: [first_fail $out]"]

# ---- LVS ------------------------------------------------------------------
# lvs_catches on a copy whose layout is missing: an ERROR, not a catch
set t [clock milliseconds]
file mkdir $pd/lvs_nogds/gds
lassign [lvs_catches $pd/lvs_nogds hs33_inv_1] c why
record lvs_no_layout hs33_inv_1 lvs_catches $t [list [expr {!$c && [string match "*ERROR*" $why]}] "counted as [expr {$c ? "caught" : "not caught"}]: $why"]

# ---- function and flop benches -------------------------------------------
# no extraction, and a netlist ngspice cannot read: not a catch
file mkdir $pd/noext/ext $pd/badext/ext
foreach c {hs33_buf_1 hs33_dff17} {
    set fh [open $pd/badext/ext/$c.spice w]; puts $fh "* not a netlist\n.subckt $c broken\nX1 a b nosuchmodel\n.ends"; close $fh
}
foreach {g dir} [list function_no_extraction $pd/noext function_ngspice_crash $pd/badext] {
    set t [clock milliseconds]
    lassign [function_catches $dir hs33_buf_1] c why
    record $g hs33_buf_1 function_catches $t [list [expr {!$c}] "counted as [expr {$c ? "caught" : "not caught"}]: $why"]
}
foreach {g dir} [list flops_no_extraction $pd/noext flops_bench_error $pd/badext] {
    set t [clock milliseconds]
    lassign [flops_catches $dir function] c why
    record $g hs33_dff17 flops_catches $t [list [expr {!$c}] "counted as [expr {$c ? "caught" : "not caught"}]: $why"]
}
# magic_copy with the extraction disabled must refuse the copy
set t [clock milliseconds]
set c [catch {magic_copy $pd/noextract "cell inv -drive 1" hs33_inv_1 {proc netlist {args} {}}} err]
record magic_copy_no_extraction hs33_inv_1 magic_copy $t [list [expr {$c && [string match "*no extraction*" $err]}] [string range $err 0 90]]

# ---- netgen: stale outputs and unreadable extractions ---------------------
set t [clock milliseconds]
file mkdir $pd/netgen_out
set cells [sh "tclsh tcl/list_cells.tcl"]
foreach c $cells {
    set fh [open $pd/netgen_out/$c.out w]; puts $fh "Final result: Circuits match uniquely."; close $fh
    set fh [open $pd/badext/ext/$c.lvs.spice w]; puts $fh "* garbage"; close $fh
}
lassign [exit_of "NETGEN_EXT=$pd/badext/ext NETGEN_OUT=$pd/netgen_out sh tests/test_netgen.sh"] st out
# the cells' lines only: the netgen_props_* guards that follow them in the
# test (issue 24) judge their own damaged CDL on the same extraction
set np [regexp -all -line {^PASS netgen_hs33_} $out]; set nf [regexp -all -line {^FAIL netgen_hs33_} $out]
record netgen_stale_output - test_netgen $t [list [expr {$np == 0 && $nf == [llength $cells]}] "$np PASS, $nf FAIL of [llength $cells] cells"]

# ---- block STA without its SPEF -------------------------------------------
set t [clock milliseconds]
set r $pd/sta; file mkdir $r
set fh [open $r/6_final.v w]
puts $fh "module shiftreg (CLK, d, q);\n  input CLK; input d; output q;\n  hs33_dff17 r0 (.D(d), .CLK(CLK), .Q(q));\nendmodule"
close $fh
set fh [open $r/6_final.sdc w]; puts $fh "create_clock -name CLK -period 10 \[get_ports CLK\]"; close $fh
lassign [exit_of "LIB=[file normalize lib/hs33_tt_3p30V_25C.lib] CORNER=tt DESIGN=shiftreg RESULTS=$r sta -no_splash -exit flow/sta.tcl"] st out
record sta_no_spef - flow/sta.tcl $t [list [expr {$st != 0 && [regexp -line {^FAIL sta_tt: no SPEF} $out] && ![regexp -line {^PASS} $out]}] "exit $st: [first_fail $out]"]

# ---- the test runner: a step that prints nothing, or crashes after a PASS --
set t [clock milliseconds]
lassign [exit_of "tclsh tests/run.tcl -selftest"] st out
set l [lindex [regexp -inline -line {^(PASS|FAIL) runner_selftest.*$} $out] 0]
record runner_silent_step - tests/run.tcl $t [list [expr {$st == 0 && [string match PASS* $l]}] [string range $l 0 110]]
