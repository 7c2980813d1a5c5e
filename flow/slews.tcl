# The input-pin slews of a routed block, from OpenSTA's own numbers
# (flow/slews_sta.tcl, written in the sta stage of the corner), as a section
# of the block report, and their check. The pins are counted here from the
# routed netlist and the Liberty's pin directions, not taken from OpenSTA:
# every input pin of every instance must have exactly one slew in the dump,
# each > 0, every driver OpenSTA found without parasitics must drive no net
# of the netlist (no SPEF read leaves them all unannotated), and the dump
# must name this run's SPEF with its current time stamp. Pin classes from
# the Liberty: flop CLK (clocked_on of an ff group), the clock gate's CLK
# (clock_gate_clock_pin), flop D (next_state of an ff group), all.
#   tclsh flow/slews.tcl DUMP NETLIST LIBERTY SPEF CORNER OUT.md
# Prints "PASS slews: ..." or "FAIL slews: ..." (exit 1); OUT.md gets the
# table, or on FAIL a line saying why there is none.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hatsel.tcl]
# (after the source: its top-level code sets globals of its own)
lassign $argv dump netlist lib spef corner out
set check_slew [dict get $hatsel::verilog_point check_slew]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# names without escapes (OpenSTA escapes [ ], Verilog starts names with a backslash)
proc plain {n} { string map {\\ ""} $n }
proc fail {why} {
    global out
    if {$out ne ""} {
        set h [open $out w]
        puts $h "### Input-pin slews\n\nNo figures from this run: $why (flow/slews.tcl)."
        close $h
    }
    puts "FAIL slews: $why"
    exit 1
}

# ---- the netlist: instance -> cell, and its connected ports
if {![file exists $netlist]} { fail "no netlist $netlist" }
set t [slurp $netlist]
regsub -all {//[^\n]*} $t "" t
regsub -all {/\*.*?\*/} $t "" t
set insts [dict create]
foreach st [split $t ";"] {
    set st [string trim $st]
    if {[regexp {^(module|endmodule|input|output|inout|wire|reg|assign|supply[01]|tri)\M} $st]} continue
    if {![regexp {^(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$} $st -> cell inst body]} continue
    set conns [dict create]
    foreach {- port net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] { dict set conns $port $net }
    dict set insts [plain $inst] [list $cell $conns]
}
if {![dict size $insts]} { fail "no instance in $netlist" }

# ---- the Liberty: input pins and the pin classes of every cell used
proc ids {expr} { regexp -all -inline {[A-Za-z_]\w*} $expr }
foreach cell [lsort -unique [lmap {i v} $insts {lindex $v 0}]] {
    set body [hatsel::lib::cell $lib $cell]
    if {$body eq ""} { fail "$cell of $netlist not in $lib" }
    set ins {}; set gateclk {}
    foreach it $body {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
        set p [lindex $it 2 0]; set pb [lindex $it 3]
        if {[hatsel::lib::attr $pb direction] eq "input"} { lappend ins $p }
        if {[hatsel::lib::attr $pb clock_gate_clock_pin] eq "true"} { lappend gateclk $p }
    }
    set clk {}; set d {}
    foreach ff [hatsel::lib::groups $body ff] {
        lappend clk {*}[ids [hatsel::lib::attr $ff clocked_on]]
        lappend d {*}[ids [hatsel::lib::attr $ff next_state]]
    }
    if {[hatsel::lib::attr $body clock_gating_integrated_cell] eq ""} { set gateclk {} }
    set class($cell) [dict create all $ins flop_clk $clk gate_clk $gateclk flop_d $d]
}
# every input pin of the netlist, in its classes
set want [dict create]
dict for {i v} $insts {
    lassign $v cell conns
    foreach k {all flop_clk gate_clk flop_d} {
        foreach p [dict get $class($cell) $k] { if {$p in [dict get $class($cell) all]} { dict lappend want $k $i/$p } }
    }
}
set nwant [llength [dict get $want all]]
if {!$nwant} { fail "no input pin in $netlist" }

# ---- the dump of OpenSTA
if {![file exists $dump]} { fail "no slews from OpenSTA ($dump not written: sta_$corner did not reach them)" }
set slew [dict create]; set cellof [dict create]; set unann {}; set dlib ""; set dspef ""; set unit ""; set dup {}
foreach l [split [string trim [slurp $dump]] \n] {
    switch -- [lindex $l 0] {
        liberty { set dlib [lindex $l 1] }
        spef { set dspef [lrange $l 1 end] }
        unit { set unit [lindex $l 1] }
        unannotated { lappend unann [plain [lindex $l 1]] }
        pin {
            lassign $l - i p c s
            set key [plain $i]/$p
            if {[dict exists $slew $key]} { lappend dup $key }
            dict set slew $key $s; dict set cellof $key $c
        }
    }
}
# the dump of this run: the Liberty of this corner, this run's SPEF as it is now
if {[file normalize $dlib] ne [file normalize $lib]} { fail "the dump read Liberty '$dlib', not $lib" }
if {$dspef eq "none" || $dspef eq ""} { fail "the dump names no SPEF: OpenSTA read no parasitics" }
if {![file exists $spef] || [lindex $dspef 0] ne [file normalize $spef] || [lindex $dspef 1] != [file mtime $spef]} {
    fail "the dump's SPEF '[join $dspef]' is not this run's [file normalize $spef] of [expr {[file exists $spef] ? [file mtime $spef] : "-"}] (a stale dump)"
}
if {$unit ne "ns"} { fail "the dump's time unit is '$unit', not ns" }
# a driver without parasitics must drive no net of the netlist (an input
# port drives the net of its name)
set nets [dict create]
dict for {i v} $insts { foreach n [dict values [lindex $v 1]] { dict set nets [plain $n] 1 } }
set bad {}
foreach d $unann {
    if {[string first / $d] < 0} {
        if {[dict exists $nets $d]} { lappend bad $d }
        continue
    }
    set i [file dirname $d]; set p [file tail $d]
    if {[dict exists $insts $i] && [dict exists [lindex [dict get $insts $i] 1] $p] && [dict get [lindex [dict get $insts $i] 1] $p] ne ""} { lappend bad $d }
}
if {[llength $bad]} { fail "[llength $bad] connected drivers without parasitics (SPEF not read or not matching): [lrange $bad 0 4][expr {[llength $bad] > 5 ? " ..." : ""}]" }
# the same pins, each once, each slew a number > 0
set missing [lmap k [dict get $want all] { expr {[dict exists $slew $k] ? [continue] : $k} }]
set extra [lmap k [dict keys $slew] { expr {$k in [dict get $want all] ? [continue] : $k} }]
if {[llength $missing] || [llength $extra] || [llength $dup]} {
    fail "[dict size $slew] pins in the dump, $nwant input pins in [file tail $netlist]: missing [llength $missing] ([lrange $missing 0 4]), extra [llength $extra] ([lrange $extra 0 4]), twice [llength $dup] ([lrange $dup 0 4])"
}
set bad [lmap k [dict keys $slew] { expr {[dict get $cellof $k] eq [lindex [dict get $insts [file dirname $k]] 0] ? [continue] : $k} }]
if {[llength $bad]} { fail "pins of another cell in the dump than in the netlist: [llength $bad] ([lrange $bad 0 4])" }
set bad [lmap k [dict keys $slew] { expr {[string is double -strict [dict get $slew $k]] && [dict get $slew $k] > 0 ? [continue] : "$k=[dict get $slew $k]"} }]
if {[llength $bad]} { fail "pins without a slew > 0: [llength $bad] ([lrange $bad 0 4])" }

# ---- the figures: per class count, min, max, 90th percentile (nearest
# rank: the smallest slew that at least 90 % of the pins do not exceed)
proc stats {pins} {
    global slew
    set s [lsort -real -index 1 [lmap k $pins { list $k [dict get $slew $k] }]]
    set n [llength $s]
    set p90 [lindex $s [expr {int(ceil(0.9 * $n)) - 1}] 1]
    list $n [lindex $s 0 1] [lindex $s end 1] $p90 [lindex $s end 0]
}
proc ns {v} { format %.3f $v }
# a pin as the report names it: instance/pin (cell, net)
proc who {k} {
    global insts
    lassign [dict get $insts [file dirname $k]] cell conns
    set p [file tail $k]
    return "$k ($cell, net [expr {[dict exists $conns $p] && [dict get $conns $p] ne "" ? [dict get $conns $p] : "none"}])"
}
set names {flop_clk "flop CLK (clocked_on of an ff cell)" gate_clk "clock gate CLK (clock_gate_clock_pin)"
           flop_d "flop D (next_state of an ff cell)" all "all input pins"}
set md "### Input-pin slews (OpenSTA, $corner, 6_final.v with 6_final.spef)\n\n"
append md "The slew at every input pin of the routed block (OpenSTA's slew_max: the larger of rise and\n"
append md "fall, [file tail $lib] thresholds), from sta_$corner of this run (flow/slews_sta.tcl, flow/slews.tcl);\n"
append md "the pins are counted from 6_final.v and the Liberty's pin directions. 90th percentile: the\n"
append md "smallest slew that at least 90 % of the pins do not exceed.\n\n"
append md "| pins | count | min (ns) | max (ns) | 90th percentile (ns) | largest at |\n| --- | --: | --: | --: | --: | --- |\n"
foreach {k label} $names {
    set pins [expr {[dict exists $want $k] ? [dict get $want $k] : {}}]
    if {![llength $pins]} { append md "| $label | 0 | - | - | - | - |\n"; continue }
    lassign [stats $pins] n lo hi p90 at
    append md "| $label | $n | [ns $lo] | [ns $hi] | [ns $p90] | [who $at] |\n"
}
# the pins beyond the Verilog models' check_slew
set above [lsort -real -decreasing -index 1 [lmap k [dict get $want all] {
    expr {[dict get $slew $k] > $check_slew ? [list $k [dict get $slew $k]] : [continue]} }]]
append md "\nAbove check_slew [ns $check_slew] ns (verilog_point in tcl/views.tcl: the slews up to which the\n"
append md "Verilog models' timing-check limits are taken; STA judges every edge with its real slew):\n"
append md "[llength $above] of $nwant input pins"
append md [expr {[llength $above] ? ": [join [lmap a $above { format "%s %s" [who [lindex $a 0]] [ns [lindex $a 1]] }] {, }]." : "."}]\n
if {$out ne ""} { set h [open $out.tmp w]; puts -nonewline $h $md; close $h; file rename -force $out.tmp $out }
lassign [stats [dict get $want all]] n lo hi p90 at
puts "PASS slews: $nwant input pins of [file tail $netlist] (counted from the netlist and the Liberty), each with one OpenSTA slew > 0 at $corner with this run's SPEF, every connected driver annotated; [ns $lo]-[ns $hi] ns, 90th percentile [ns $p90] ns, largest at [who $at]; [llength $above] above [ns $check_slew] ns"
