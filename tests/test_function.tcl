# Function after extraction: every combinational cell's Magic-extracted
# netlist (build/ext, with its parasitic capacitances) is driven through
# every input combination by a DC operating point at tt (3.30 V, 25 C) and
# ss (3.00 V, 125 C); each output must be within 10 % of the rail its
# function (the registry's Liberty expression, the same one the Verilog
# model is generated from) names. Decks: the SPICE engine (tcl/spice.tcl).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/hatsel.tcl
proc node {n} { ::hatsel::spice::node $n }
set corners {tt ss}
# optional: tclsh tests/test_function.tcl EXT_DIR CELL... (damaged copies)
set mode [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : "ext"}]
set only [lrange $argv 1 end]
set dir [::hatsel::spice::rundir [file join [::hatsel::builddir] bench function]]

# Evaluate a Liberty expression (! & | ^ and parentheses) for VALS (dict).
proc evalfn {e vals} {
    set x [string map {! "!" & "&&" | "||" ^ "^"} $e]
    dict for {k v} $vals { set x [regsub -all "\\m$k\\M" $x $v] }
    return [expr "($x) ? 1 : 0"]
}

set jobs {}
set meta {}
foreach cell [expr {[llength $only] ? $only : [hatsel::all_cells]}] {
    lassign [hatsel::parse_name $cell] func
    set e [dict get $hatsel::registry $func]
    set fn [dict get $e function]
    if {$fn eq "" || [lindex $fn 1] in {0 1}} continue
    set outs [dict keys $fn]
    set ins [lmap p [dict get $e pins] {expr {$p in $outs || $p in {VDD VSS} ? [continue] : $p}}]
    if {[catch {::hatsel::spice::subckt $cell [::hatsel::spice::netfile $cell $mode]} net]} {
        puts "FAIL function_$cell: $net"; continue
    }
    foreach c $corners {
        set pvt [::hatsel::spice::pvt $c]
        set vdd [dict get $pvt vdd]
        set deck [::hatsel::spice::head -pvt $pvt -title [list "$cell truth table at $c"] \
            -netlist [dict get $net text] \
            -inst [::hatsel::spice::instance x1 $cell [dict get $net ports] [dict get $e pins] "$cell: [dict get $net origin]"]]
        foreach i $ins { append deck "v$i [node $i] 0 0\n" }
        append deck ".control\n"
        set expect {}
        for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
            set vals {}
            for {set b 0} {$b < [llength $ins]} {incr b} {
                set i [lindex $ins $b]; set v [expr {($k >> $b) & 1}]
                dict set vals $i $v
                append deck "alter v$i dc = [expr {$v ? $vdd : 0}]\n"
            }
            append deck "op\n"
            foreach o $outs {
                append deck "echo R \$&v([node $o])\n"
                lappend expect [list $k $o [evalfn [dict get $fn $o] $vals] $vals]
            }
            append deck "destroy all\n"
        }
        set deck [::hatsel::spice::done $deck]
        ::hatsel::spice::write_file $dir/${cell}_$c.sp $deck
        lappend jobs [list $dir ${cell}_$c.sp]
        lappend meta [list $cell $c $vdd $expect]
    }
}
foreach m $meta log [::hatsel::spice::run $jobs] {
    lassign $m cell c vdd expect
    if {[catch {::hatsel::spice::lines $log R "$cell $c"} vs]} { puts "FAIL function_${cell}_$c: [lindex [split $vs \n] 0]"; continue }
    if {[llength $vs] != [llength $expect]} { puts "FAIL function_${cell}_$c: [llength $vs] of [llength $expect] results"; continue }
    set bad {}
    foreach v $vs x $expect {
        lassign $x k o want vals
        set lvl [expr {$want ? $vdd : 0.0}]
        if {![string is double -strict $v] || abs($v - $lvl) > 0.1 * $vdd} { lappend bad "[dict values $vals] -> $o=$v V (want $want)" }
    }
    if {[llength $bad]} { puts "FAIL function_${cell}_$c: [join $bad {; }]" } else {
        puts "PASS function_${cell}_$c ([llength $expect] input states within 10 % of the rails)"
    }
}
