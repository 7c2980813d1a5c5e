# Tie cells after extraction: ngspice DC at tt (3.30 V, 25 C) and ss (3.00 V,
# 125 C), Y within 50 mV of its rail with a 1 MOhm load to the other rail.
# Tap and fill cells: the extracted netlist has no device and VDD, VSS ports
# (their rails are checked in the LEF test). Decks: the SPICE engine.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/spice.tcl
set corners {tt ss}
set dir [::hatsel::spice::rundir [file join [::hatsel::spice::builddir] bench ties]]
set jobs {}; set meta {}
foreach {cell want} {hs33_tiehi 1 hs33_tielo 0} {
    if {[catch {::hatsel::spice::subckt $cell [::hatsel::spice::netfile $cell ext]} net]} {
        puts "FAIL tie_$cell: $net"; continue
    }
    foreach c $corners {
        set pvt [::hatsel::spice::pvt $c]
        set vdd [dict get $pvt vdd]
        # the load pulls toward the other rail
        set deck [::hatsel::spice::head -pvt $pvt -title [list "$cell DC at $c"] -netlist [dict get $net text] \
            -inst [::hatsel::spice::instance x1 $cell [dict get $net ports] {Y VDD VSS} "$cell: [dict get $net origin]"]]
        append deck "rl n_y far 1meg\nvfar far 0 [expr {$want ? 0 : $vdd}]\n"
        set deck [::hatsel::spice::done "$deck.control\nop\necho R \$&v(n_y)\n"]
        ::hatsel::spice::write_file $dir/${cell}_$c.sp $deck
        lappend jobs [list $dir ${cell}_$c.sp]
        lappend meta [list $cell $c [expr {$want ? $vdd : 0.0}]]
    }
}
foreach m $meta log [::hatsel::spice::run $jobs] {
    lassign $m cell c target
    if {[catch {lindex [::hatsel::spice::lines $log R "$cell $c"] 0 0} vy] || ![string is double -strict $vy]} {
        puts "FAIL tie_${cell}_$c: no result ($vy)"; continue
    }
    set err [expr {abs($vy - $target)}]
    if {$err <= 0.050} {
        puts [format "PASS tie_%s_%s (Y = %.4f V, %.1f mV from its rail)" $cell $c $vy [expr {$err*1000}]]
    } else {
        puts [format "FAIL tie_%s_%s: Y = %.4f V, %.1f mV from its rail (limit 50 mV)" $cell $c $vy [expr {$err*1000}]]
    }
}
foreach cell {hs33_tap hs33_fill_1 hs33_fill_2 hs33_fill_4} {
    if {[catch {::hatsel::spice::subckt $cell [::hatsel::spice::netfile $cell ext]} net]} {
        puts "FAIL dc_$cell: $net"; continue
    }
    set devs [llength [lmap l [dict get $net body] {expr {[string match {[Cc]*} $l] ? [continue] : $l}}]]
    if {$devs == 0 && [dict get $net ports] eq {VDD VSS}} {
        puts "PASS dc_$cell (no device; ports VDD VSS)"
    } else {
        puts "FAIL dc_$cell: $devs devices or ports '[dict get $net ports]' not VDD VSS"
    }
}
