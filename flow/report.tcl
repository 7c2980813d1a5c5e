# The report of a block run, written from the run's own files (nothing in it
# is typed by hand but the text of flow/report_TARGET.md (- as _), which claims no
# result): checks with PASS/FAIL, stage times, slack per corner, area and
# utilisation, instance counts, the platform's notes, any extra sections the
# driver left ($BLOCK_DIR/extra_*.md), the picture beside the report.
#   tclsh flow/report.tcl TARGET DESIGN BLOCK_DIR OUT.md
# Called by finish in flow/flow_lib.sh.
lassign $argv target design dir out
set root [file dirname [file dirname [file normalize [info script]]]]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc lines {f} { expr {[file exists $f] ? [split [string trim [slurp $f]] \n] : {}} }
proc row {args} { return "| [join $args { | }] |" }

# who wrote it: target, commit, whether the work tree had changes
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
# (the flow's own reports do not count: one run rewrites them)
set dirty {}
foreach l [split [exec git -C $root status --porcelain --untracked-files=no] \n] {
    if {![regexp {docs/(block|synth_block)\.(md|png)$} $l]} { lappend dirty $l }
}
set stamp "Written by `make $target` (flow/report.tcl) at commit $commit[expr {$dirty ne "" ? " with uncommitted changes in the work tree" : ""}],\n[clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1], NUM_CORES=[expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : "?"}]."
set md [string trimright [slurp $root/flow/report_[string map {- _} $target].md]]\n\n
append md "## Results of the run\n\n$stamp\n"
append md "The run ended **[lindex [lines $dir/summary.txt] 0]**.\n\n"

# ---- checks: one row per check name (a bench's many lines in one row)
append md [row check result detail] \n [row --- --- ---] \n
set names {}
foreach l [lines $dir/checks.txt] {
    if {![regexp {^(PASS|FAIL) ([^ :]+):? ?(.*)$} $l -> v name detail]} continue
    if {$name ni $names} { lappend names $name; set ok($name) {}; set bad($name) {} }
    lappend [expr {$v eq "PASS" ? "ok" : "bad"}]($name) [string map {| /} $detail]
}
foreach name $names {
    set np [llength $ok($name)]; set nf [llength $bad($name)]
    if {$nf} {
        set res "**FAIL**[expr {$np + $nf > 1 ? " ($nf of [expr {$np + $nf}])" : ""}]"
        set detail [join $bad($name) "; "]
    } else {
        set res [expr {$np > 1 ? "PASS ($np)" : "PASS"}]
        set detail [join [lrange $ok($name) 0 2] "; "][expr {$np > 3 ? "; ..." : ""}]
    }
    append md [row $name $res $detail] \n
}

# ---- timing per corner
set corners {}
foreach l [lines $root/flow/corners.txt] {
    if {[regexp {^\s*(#|$)} $l]} continue
    lassign $l c f role
    lappend corners $c $f $role
}
append md "\n### Timing (OpenSTA on 6_final.v with 6_final.spef, each corner's Liberty)\n\n"
append md [row corner Liberty conditions clock "setup slack (ns)" "hold slack (ns)" verdict] \n
append md [row --- --- --- --- --- --- ---] \n
foreach {c f role} $corners {
    set cond ""
    if {[file exists $root/$f]} { regexp {corner \S+ \([a-z]+\): ([^;"]*)} [slurp $root/$f] -> cond }
    set line [lsearch -inline -regexp [lines $dir/logs/sta_$c.log] "^(PASS|FAIL) sta_$c:"]
    if {[regexp {^(PASS|FAIL) sta_\S+: clock (\S+) (\S+) ns, worst setup slack (\S+) ns, worst hold slack (\S+) ns} $line -> v clk per ws wh]} {
        append md [row $c $f $cond "$clk $per ns" $ws $wh $v] \n
    } else {
        append md [row $c $f $cond - - - "**no result**"] \n
    }
}
set cfg [expr {[file exists $root/build/platform/config.mk] ? [slurp $root/build/platform/config.mk] : ""}]
if {[regexp {export CORNERS \?= ([^\n]*)} $cfg -> orfs_corners]} {
    append md "\nOptimisation: the flow ran with ORFS CORNERS = `$orfs_corners` (read_liberty.tcl reads\nSLOW_LIB_FILES and FAST_LIB_FILES per corner): the resizer repairs setup\nagainst the slow Liberty and hold against the fast one; synthesis maps with\nthe typ Liberty (LIB_FILES).\n"
}

# ---- area and masters
set ml [lines $dir/logs/masters.log]
append md "\n### Area and instances (the routed block, flow/masters.tcl)\n\n"
foreach l $ml { if {[regexp {^area: (.*)} $l -> a]} { append md "- $a\n" } }
set nm {}
foreach l $ml { if {[regexp {^master (hs33_\S+)\s+(\d+)} $l -> m k]} { lappend nm $m $k } }
if {[llength $nm]} {
    set tot 0; set phys 0
    foreach {m k} $nm { incr tot $k; if {[regexp {_(tap|fill_\d+|decap_\d+)$} $m]} { incr phys $k } }
    append md "- instances: $tot, of which [expr {$tot - $phys}] logic and clock (without tap, fill and decap)\n\n"
    append md [row master count master count] \n [row --- --: --- --:] \n
    set cells {}
    foreach {m k} $nm { lappend cells "$m $k" }
    for {set i 0} {$i < [llength $cells]} {incr i 2} {
        lassign [lindex $cells $i] m1 k1; lassign [lindex $cells [expr {$i + 1}]] m2 k2
        append md [row $m1 $k1 [expr {$m2 eq "" ? "" : $m2}] [expr {$k2 eq "" ? "" : $k2}]] \n
    }
}
foreach l $ml { if {[regexp {^master not placed: (.+)} $l -> x]} { append md "\nLibrary cells not in this block: $x\n" } }

# ---- extra sections of the driver, the platform
foreach f [lsort [glob -nocomplain -directory $dir extra_*.md]] { append md \n [string trim [slurp $f]] \n }
append md "\n### The platform of this run (flow/platform.tcl)\n\n"
foreach l [lines $root/build/platform/hatsel_platform.txt] { append md "- $l\n" }

# ---- stage times
append md "\n### Stage times (s)\n\n" [row stage seconds] \n [row --- --:] \n
foreach l [lines $dir/times.txt] { append md [row {*}$l] \n }

# ---- the picture, beside the report
set png $dir/$design.png
if {[file exists $png]} {
    set pic [file rootname [file tail $out]].png
    file copy -force $png [file join [file dirname $out] $pic]
    append md "\n!\[routed $design\]($pic)\n\nThe routed block (flow/render.py, the kit's layer colours).\n"
}

set h [open $out.tmp w]; puts -nonewline $h $md; close $h
file rename -force $out.tmp $out
