# The Verilog models' specify paths are the Liberty arcs: for every cell the
# set of (input -> output) pairs of verilog/<cell>.v equals the set of
# (related_pin -> pin) timing arcs of lib/hs33_tt_3p30V_25C.lib (setup/hold checks and
# clock -> Q edges included; a latch's checks at negedge GATE too).
# HATSEL_LIB: another Liberty file to check (e.g. a characterization of
# the new cells in build/); its cells only.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/hatsel.tcl
set lib lib/hs33_tt_3p30V_25C.lib
set cells [hatsel::all_cells]
if {[info exists ::env(HATSEL_LIB)] && $::env(HATSEL_LIB) ne ""} {
    set lib $::env(HATSEL_LIB)
    set fh [open $lib]; set t [read $fh]; close $fh
    set cells [lmap c $cells {expr {[regexp "cell \\($c\\)" $t] ? $c : [continue]}}]
}
foreach cell $cells {
    set fh [open verilog/$cell.v]; set v [read $fh]; close $fh
    set va {}
    foreach {- i o} [regexp -all -inline {\((?:posedge )?(\w+) =>\s*\(?(\w+)} $v] { lappend va "$i->$o" }
    foreach {- d c} [regexp -all -inline {\$setup\((\w+), (?:pos|neg)edge (\w+)} $v] { lappend va "$c->$d" }
    foreach {- c d} [regexp -all -inline {\$hold\((?:pos|neg)edge (\w+), (\w+)} $v] { lappend va "$c->$d" }
    set la {}
    set body [hatsel::lib::cell $lib $cell]
    if {$body eq ""} { puts "FAIL arcs_$cell: not in $lib"; continue }
    foreach it $body {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
        set pin [lindex $it 2 0]
        foreach tg [hatsel::lib::groups [lindex $it 3] timing] {
            lappend la "[hatsel::lib::attr $tg related_pin]->$pin"
        }
    }
    set va [lsort -unique $va]; set la [lsort -unique $la]
    if {$va eq $la} { puts "PASS arcs_$cell ([expr {[llength $la] ? [join $la {, }] : {no arcs}}])" } else {
        puts "FAIL arcs_$cell: Verilog {$va} Liberty {$la}"
    }
}
