# Timing arcs from three sources must agree, for every cell of the registry:
#   Verilog   the specify paths of verilog/<cell>.v (setup/hold included;
#             the values: tests/test_vtiming.tcl);
#   Liberty   the (related_pin -> pin) timing groups of lib/hs33_tt_3p30V_25C.lib and
#             their timing_sense;
#   function  derived here from the cell's logic, not from either writer:
#             for a combinational output every input whose flip changes the
#             output in some input state (truth-table sensitivity), with its
#             unateness (positive: a rising input never makes the output
#             fall; negative: the reverse; non_unate: both happen); for a
#             flip-flop clocked_on -> q, and clocked_on -> each input of
#             next_state (the setup/hold constraints), clocked_on -> qn,
#             and for a clear: clear -> q positive_unate, clear -> qn
#             negative_unate, clocked_on -> clear (recovery/removal); for a latch (registry
#             model kind latch) data -> q positive_unate, enable -> q edge,
#             enable -> data constraint (checks at negedge enable); for a
#             clock gate (kind icg) clock -> gclk positive_unate, clock ->
#             enable constraint.
# Usage: tclsh tests/test_arcs.tcl ?LIB ?CELL ...??  (CELLs: check only these,
# e.g. a characterization of some cells in build/)
# Liberty senses are merged per pin pair (a non-unate input written as
# when-conditioned positive and negative arcs merges to non_unate).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/hatsel.tcl
# the list of cells left out of the Liberty (tcl/char.tcl not_characterized)
source tcl/char.tcl
set lib [expr {[llength $argv] ? [lindex $argv 0] : "lib/hs33_tt_3p30V_25C.lib"}]
set only [lrange $argv 1 end]

proc evalfn {e vals} {
    set x [string map {! "!" & "&&" | "||"} $e]
    dict for {k v} $vals { set x [regsub -all "\\m$k\\M" $x $v] }
    return [expr "($x) ? 1 : 0"]
}
proc vars {e} { lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] }
# arcs of a cell from its function: dict "in->out" -> sense
proc function_arcs {func} {
    set e [dict get $hatsel::registry $func]
    set arcs [dict create]
    set seq [dict get $e seq]
    set m [expr {[dict exists $e model] ? [dict get $e model] : ""}]
    if {$m ne "" && [dict get $m kind] eq "latch"} {
        return [dict create "[dict get $m data]->[dict get $m q]" positive_unate \
            "[dict get $m enable]->[dict get $m q]" edge "[dict get $m enable]->[dict get $m data]" constraint]
    }
    if {$m ne "" && [dict get $m kind] eq "icg"} {
        return [dict create "[dict get $m clock]->[dict get $m gclk]" positive_unate \
            "[dict get $m clock]->[dict get $m enable]" constraint]
    }
    if {$seq ne ""} {
        set ck [dict get $seq clocked_on]
        dict set arcs "$ck->[dict get $seq q]" edge
        foreach v [vars [dict get $seq next_state]] { dict set arcs "$ck->$v" constraint }
        # Q_N (the state inverted) and an asynchronous clear (active low:
        # its falling edge makes Q fall, Q_N rise; recovery/removal vs CLK)
        if {[dict exists $seq qn]} { dict set arcs "$ck->[dict get $seq qn]" edge }
        if {[dict exists $seq clear]} {
            set c [string trim [dict get $seq clear] "!'"]
            dict set arcs "$c->[dict get $seq q]" positive_unate
            if {[dict exists $seq qn]} { dict set arcs "$c->[dict get $seq qn]" negative_unate }
            dict set arcs "$ck->$c" constraint
        }
        return $arcs
    }
    foreach {o fx} [dict get $e function] {
        set ins [vars $fx]
        if {![llength $ins]} continue
        foreach i $ins {
            set rise 0; set fall 0
            set others [lsearch -all -inline -not -exact $ins $i]
            for {set k 0} {$k < (1 << [llength $others])} {incr k} {
                set vals {}
                set b 0
                foreach p $others { dict set vals $p [expr {($k >> $b) & 1}]; incr b }
                set y0 [evalfn $fx [dict merge $vals [list $i 0]]]
                set y1 [evalfn $fx [dict merge $vals [list $i 1]]]
                if {$y1 > $y0} { set rise 1 } elseif {$y1 < $y0} { set fall 1 }
            }
            if {!$rise && !$fall} continue
            dict set arcs "$i->$o" [expr {$rise && $fall ? "non_unate" : ($rise ? "positive_unate" : "negative_unate")}]
        }
    }
    return $arcs
}

set nfail 0
foreach cell [expr {[llength $only] ? $only : [hatsel::all_cells]}] {
    lassign [hatsel::parse_name $cell] func
    set fa [function_arcs $func]
    set fh [open verilog/$cell.v]; set v [read $fh]; close $fh
    set va {}
    foreach {- i o} [regexp -all -inline {\((?:posedge |negedge )?(\w+) =>\s*\(?(\w+)} $v] { lappend va "$i->$o" }
    foreach {- r c} [regexp -all -inline {\$(?:recovery|removal)\((?:pos|neg)edge (\w+), (?:pos|neg)edge (\w+)} $v] { lappend va "$c->$r" }
    # (a check the Liberty gives no window is written as a "// no $hold(...)"
    # comment: the arc is still named)
    foreach {- d c} [regexp -all -inline {\$setup\((?:(?:pos|neg)edge )?(\w+), (?:pos|neg)edge (\w+)} $v] { lappend va "$c->$d" }
    foreach {- c d} [regexp -all -inline {\$hold\((?:pos|neg)edge (\w+)[^,]*, (?:(?:pos|neg)edge )?(\w+)} $v] { lappend va "$c->$d" }
    set body [hatsel::lib::cell $lib $cell]
    if {$body eq ""} {
        # a cell left out of the Liberty on purpose (its characterization
        # fails: tcl/char.tcl not_characterized, docs/char.md) still has its
        # Verilog arcs checked against its function; any other absence fails
        set nc [expr {[info exists ::hatsel::char::not_characterized] && [dict exists $::hatsel::char::not_characterized $cell]}]
        set fk [lsort [dict keys $fa]]
        if {!$nc} { puts "FAIL arcs_$cell: not in $lib"; incr nfail
        } elseif {[lsort -unique $va] ne $fk} { puts "FAIL arcs_$cell: Verilog {[lsort -unique $va]}, function {$fk} (not in $lib: not characterized)"; incr nfail
        } else { puts "PASS arcs_$cell (Verilog = function: [join $fk {, }]; not in $lib: its characterization fails, docs/char.md)" }
        continue
    }
    set ls [dict create]
    foreach it $body {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
        set pin [lindex $it 2 0]
        foreach tg [hatsel::lib::groups [lindex $it 3] timing] {
            set k "[hatsel::lib::attr $tg related_pin]->$pin"
            set ty [hatsel::lib::attr $tg timing_type]
            set s [hatsel::lib::attr $tg timing_sense]
            if {[string match *edge* $ty]} { set s edge } elseif {[regexp {setup|hold|recovery|removal} $ty]} { set s constraint }
            if {[dict exists $ls $k] && [dict get $ls $k] ne $s} { set s non_unate }
            dict set ls $k $s
        }
    }
    set va [lsort -unique $va]; set la [lsort [dict keys $ls]]; set fk [lsort [dict keys $fa]]
    set why {}
    if {$va ne $fk} { lappend why "Verilog {$va}, function {$fk}" }
    if {$la ne $fk} { lappend why "Liberty {$la}, function {$fk}" }
    dict for {k s} $fa {
        if {[dict exists $ls $k] && [dict get $ls $k] ne $s} { lappend why "$k sense: Liberty [dict get $ls $k], function $s" }
    }
    if {[llength $why]} { puts "FAIL arcs_$cell: [join $why {; }]"; incr nfail } else {
        puts "PASS arcs_$cell ([expr {[dict size $fa] ? [join [lmap {k s} $fa {string cat $k " " $s}] {, }] : {no arcs}}])"
    }
}
exit [expr {$nfail ? 1 : 0}]
