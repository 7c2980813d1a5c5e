# The limit guard of the block's slack verdict (issue 28): flow/sta.tcl
# PASSes a corner iff its worst setup and hold slack are >= the stated limit
# (docs/char.md "Limits of the checks", row `block_slack`, 0 ns). On the
# routed block of the run (6_final.v / .spef, the slow corner of
# flow/corners.txt), flow/sta.tcl runs again, unchanged, four times on a copy
# of 6_final.sdc that moves one slack to just past or just inside the limit:
#   limit_block_slack_setup_past    period - (ws - limit) - 0.002  -> FAIL
#   limit_block_slack_setup_inside  period - (ws - limit) + 0.002  -> PASS
#   limit_block_slack_hold_past     hold uncertainty + (wh - limit) + 0.002 -> FAIL
#   limit_block_slack_hold_inside   hold uncertainty + (wh - limit) - 0.002 -> PASS
# (ws, wh: the slacks the sta stage printed for that corner). Each line also
# requires that the slack sta.tcl printed is the one aimed at (within 1.5 ps)
# and the other slack unmoved: a damage that missed its target proves
# nothing. Called by flow/block.sh after the sign-off; prints PASS/FAIL lines
# (into the block's checks), exits 1 on any FAIL.
#   tclsh flow/slack_guard.tcl DESIGN RESULTS BLOCK_DIR
lassign $argv design res bdir
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
# 2 ps past / inside the limit; the slacks are printed to 1 ps, so the
# slack reached is within 1 ps of its aim (0.5 ps from the baseline's print)
set margin 0.002; set aim 0.0015
set nfail 0
proc res {ok name msg} {
    if {$ok} { puts "PASS $name ($msg)" } else { puts "FAIL $name: $msg"; incr ::nfail }
}
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# "PASS sta_ss: clock CLK 10.00 ns, worst setup slack X ns, worst hold slack Y ns" -> {PASS period X Y}
proc verdict {log c} {
    if {![regexp -line "^(PASS|FAIL) sta_$c: clock \\S+ (\\S+) ns, worst setup slack (\\S+) ns, worst hold slack (\\S+) ns" $log -> v p ws wh]} { return "" }
    return [list $v $p $ws $wh]
}
set names {setup_past setup_inside hold_past hold_inside}
if {[catch {
    source tests/resim.tcl
    set lim [dict get [resim::stated block_slack] limit]
    # the slow corner (setup sign-off); its Liberty
    set c ""
    foreach l [split [slurp flow/corners.txt] \n] {
        if {![regexp {^\s*(#|$)} $l] && [lindex $l 2] eq "slow"} { lassign $l c lib }
    }
    if {$c eq ""} { error "no slow corner in flow/corners.txt" }
    # the sta stage's result on the routed block
    set base [verdict [slurp $bdir/logs/sta_$c.log] $c]
    if {$base eq ""} { error "no verdict in [file tail $bdir]/logs/sta_$c.log (the sta stage)" }
    lassign $base v0 p0 ws0 wh0
    set sdc [slurp $res/6_final.sdc]
    if {[regexp -all {create_clock} $sdc] != 1 || ![regexp {create_clock[^\n]*-period\s+([0-9.]+)} $sdc -> per]} {
        error "6_final.sdc: not one create_clock with -period"
    }
    # the hold uncertainty in force: the last set_clock_uncertainty that
    # names hold (or neither setup nor hold)
    set uh 0.0
    foreach {l} [regexp -all -inline -line {^\s*set_clock_uncertainty\M.*$} $sdc] {
        if {[regexp -- {-setup} $l]} continue
        if {![regexp {\s([0-9.]+)(?:\s|$)} $l -> uh]} { error "6_final.sdc: no value in '$l'" }
    }
    set clk [lindex [regexp -inline {create_clock[^\n]*-name\s+(\S+)} $sdc] 1]
    if {$clk eq ""} { error "6_final.sdc: create_clock without -name" }
    set w $bdir/slack_guard; file delete -force $w; file mkdir $w
    set jobs {}
    foreach name $names {
        lassign [split $name _] kind how
        set target [expr {$how eq "past" ? $lim - $margin : $lim + $margin}]
        set s $sdc
        if {$kind eq "setup"} {
            # every setup slack moves by the change of period
            set x [format %.4f [expr {$per + $target - $ws0}]]
            regsub {(create_clock[^\n]*-period\s+)[0-9.]+} $s "\\1$x" s
            set what "period $per -> $x ns"
        } else {
            # every hold slack moves down by the added hold uncertainty
            set x [format %.4f [expr {$uh + $wh0 - $target}]]
            append s "\n# limit guard\nset_clock_uncertainty -hold $x \[get_clocks {$clk}\]\n"
            set what "hold uncertainty $uh -> $x ns"
        }
        file mkdir $w/$name
        foreach f {6_final.v 6_final.spef} { file link -symbolic $w/$name/$f [file normalize $res/$f] }
        set h [open $w/$name/6_final.sdc w]; puts -nonewline $h $s; close $h
        dict set jobs $name [list $target $what]
    }
    # the four sta runs, two at a time (flow/sta.tcl exits 0 on its FAIL)
    set sh {}
    foreach {a b} $names {
        foreach name [list $a $b] {
            append sh "env LIB='$root/$lib' CORNER=$c DESIGN=$design RESULTS='$w/$name' sta -no_splash -exit flow/sta.tcl > '$w/$name.log' 2>&1 & "
        }
        append sh "wait; "
    }
    exec sh -c $sh
    foreach name $names {
        lassign [split $name _] kind how
        lassign [dict get $jobs $name] target what
        set r [verdict [slurp $w/$name.log] $c]
        set n limit_block_slack_$name
        if {$r eq ""} { res 0 $n "flow/sta.tcl printed no verdict ($what; see [file tail $bdir]/slack_guard/$name.log)"; continue }
        lassign $r v p ws wh
        set got [expr {$kind eq "setup" ? $ws : $wh}]
        set other [expr {$kind eq "setup" ? "hold $wh (was $wh0)" : "setup $ws (was $ws0)"}]
        set want [expr {$how eq "past" ? "FAIL" : "PASS"}]
        set msg "$c, $what: sta.tcl $v, $kind slack [format %.3f $got] ns (aimed at [format %.3f $target], the stated limit $lim ns [expr {$how eq "past" ? "-" : "+"}] $margin), $other"
        set bad {}
        if {$v ne $want} { lappend bad "sta.tcl $v where $want is due" }
        if {abs($got - $target) > $aim} { lappend bad "the $kind slack missed its aim by more than [expr {$aim * 1000}] ps" }
        if {abs(($kind eq "setup" ? $wh - $wh0 : $ws - $ws0)) > $aim} { lappend bad "the other slack moved" }
        res [expr {![llength $bad]}] $n [expr {[llength $bad] ? "[join $bad {; }] ($msg)" : $msg}]
    }
} err]} {
    # a guard that could not run is a failure of each of its lines
    foreach name $names { res 0 limit_block_slack_$name "not run: $err" }
}
exit [expr {$nfail ? 1 : 0}]
