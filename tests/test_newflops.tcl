# The flops of issue 12 (hs33_lrff19, hs33_tcff21, hs33_dfrbp_1): transistor
# count, function, floating nodes, transparency at tt and ss on the extracted
# netlist (the CDL when no extraction exists; floating nodes in all 8 states), clocked-gate count on CDL and
# extraction; for hs33_dfrbp_1 also the reset held while CLK toggles, the
# release of RESET_B around a clock edge (recovery/removal, measured) and the
# Verilog model's $recovery check under Icarus. Prints PASS/FAIL lines.
#   tclsh tests/test_newflops.tcl ?cells?     (default: all three)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source bench/flops/flops.tcl
source bench/flops/reset.tcl
source checks/clkgates.tcl
source tcl/hatsel.tcl
set ::nfail 0
proc pass {n {m ""}} { puts "PASS $n[expr {$m eq "" ? "" : " ($m)"}]" }
proc fail {n m} { puts "FAIL $n: $m"; incr ::nfail }
set jobs [expr {[info exists ::env(HATSEL_JOBS)] ? $::env(HATSEL_JOBS) : 3}]
rename flops::run_decks flops::_run_decks
proc flops::run_decks {decks {n 0}} { flops::_run_decks $decks $::jobs }

# A copy of netlist IN with each MOS written drain first, source on the
# rail (Magic may list a rail as the drain); clkgates reads positions.
proc rail_source {in out} {
    set fh [open $in]; set t [read $fh]; close $fh
    set o ""
    foreach line [split $t \n] {
        if {[regexp {^([MmXx]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> n d g s rest] && $d in {VDD VSS} && $s ni {VDD VSS}} {
            set line "$n $s $g $d $rest"
        }
        append o $line \n
    }
    set fh [open $out w]; puts -nonewline $fh $o; close $fh
    return $out
}
# cell -> transistors, clocked gates {direct local} in the CDL and in the
# extraction (a transistor of two fingers is two devices there: PM6)
set want {
    hs33_lrff19  {19 {3 0} {4 0}}
    hs33_tcff21  {21 {5 0} {5 0}}
    hs33_dfrbp_1 {30 {2 10} {2 10}}
}
set cells [expr {[llength $argv] ? $argv : [dict keys $want]}]
# its netlists go to build/flops (made by the flop benches otherwise: a run
# alone on a fresh build stopped on the first write)
file mkdir build/flops
set t0 [clock seconds]
foreach cell $cells {
    lassign [dict get $want $cell] n cg cge
    set cdl cdl/$cell.cdl
    set fh [open $cdl]; set t [read $fh]; close $fh
    set cnt [regexp -all -line {^M} $t]
    if {$cnt == $n} { pass ${cell}_count "$cnt transistors" } else { fail ${cell}_count "$cnt transistors, want $n" }
    if {[file exists build/ext/$cell.spice]} {
        set net [file normalize build/ext/$cell.spice]; set tag ext
    } else {
        set net [file normalize [flops::cdl2spice $cdl build/flops/$cell.spice]]; set tag cdl
        puts "# $cell: no extraction yet, hand-written CDL"
    }
    # clocked gates: on the CDL and on the extraction
    foreach f [list $cdl $net] want_cg [list $cg $cge] {
        set cg $want_cg
        set r [clkgates [expr {$f eq $cdl ? $f : [rail_source $f build/flops/${cell}_rail.spice]}] $cell]
        set got [list [dict get $r direct] [dict get $r local]]
        set what "[file tail $f]: direct [dict get $r direct] + local [dict get $r local] = [dict get $r total] (local clock nets: [dict get $r nets])"
        if {$got eq $cg} { pass ${cell}_clkgates_[expr {$f eq $cdl ? "cdl" : "ext"}] $what } else { fail ${cell}_clkgates_[expr {$f eq $cdl ? "cdl" : "ext"}] "$what, want $cg" }
    }
    # the plain D-flop benches; RESET_B tied high for hs33_dfrbp_1
    set bnet $net
    if {$cell eq "hs33_dfrbp_1"} {
        set bnet [file normalize [flops::reset_netlist $net $cell build/flops/${cell}_tied.spice 1]]
    }
    puts "# $cell: benches on $tag ($bnet), [expr {[clock seconds] - $t0}] s"
    set res [flops::run_all $cell $bnet ${tag}_new_$cell {tt ss} {function float transp} 0]
    foreach k {function transp} {
        lassign [flops::verdict $res $k] ok why
        if {$ok} { pass ${cell}_$k "tt ss, $tag" } else { fail ${cell}_$k $why }
    }
    # floating nodes: all eight states CLK x D x Q decide. A series-stack
    # node on no gate (flops::stack_nodes: lrff19/tcff21's foot k over the
    # clocked NM6, at VDD - Vt through NM4 or NM5 while CLK=0 and D != Q)
    # is named, its level not decided; every other node must stay within
    # 10 % VDD of a rail and every node must keep its state after all the
    # injections (docs/flops_circuit.md)
    lassign [flops::verdict $res float] ok why
    set stk {}
    dict for {k v} $res {
        if {[string match float,* $k]} {
            foreach e $v { foreach {n x} [lindex $e 2] { if {[string match stack* $x] && $n ni $stk} { lappend stk $n } } }
        }
    }
    set sm [expr {[llength $stk] ? ", stack node on no gate, level not decided: $stk" : ""}]
    if {$ok} { pass ${cell}_float "8 states, +-1 uA, tt ss, $tag$sm" } else { fail ${cell}_float $why }
    if {$cell ne "hs33_dfrbp_1"} continue

    # reset benches (RESET_B driven by the deck)
    set rnet [file normalize [flops::reset_netlist $net $cell build/flops/${cell}_rb.spice 0]]
    set dir [flops::rundir reset_new]
    set decks {}; set meta {}
    foreach c {tt ss} {
        lassign [flops::deck_reset $cell $rnet $c] d vdd
        lappend decks [flops::writedeck $dir rs_$c.sp $d]; lappend meta [list reset $c {} $vdd]
        lassign [flops::deck_recovery $cell $rnet $c] d offs vdd
        lappend decks [flops::writedeck $dir rc_$c.sp $d]; lappend meta [list rec $c $offs $vdd]
    }
    set seq [dict get $::hatsel::registry [lindex [hatsel::parse_name $cell] 0] seq]
    foreach m $meta log [flops::run_decks $decks] {
        lassign $m kind c offs vdd
        if {[catch {
            if {$kind eq "reset"} {
                lassign [flops::check_reset $log $vdd "$cell reset $c"] ok msg
                if {$ok} { pass ${cell}_reset_hold_$c $msg } else { fail ${cell}_reset_hold_$c $msg }
            } else {
                lassign [flops::check_recovery $log $offs $vdd "$cell recovery $c"] rec rem
                # the model's limits must cover the circuit: no release the
                # circuit mishandles may pass the model's checks unflagged
                set lr [expr {[dict get $seq recovery_ps] / 1000.0}]; set lm [expr {[dict get $seq removal_ps] / 1000.0}]
                set msg "release before the edge needed $rec ns (model $lr), after the edge $rem ns (model $lm)"
                if {$rec ne "" && $rem ne "" && $rec <= $lr + 1e-9 && $rem <= $lm + 1e-9} {
                    pass ${cell}_recovery_$c $msg
                } else { fail ${cell}_recovery_$c $msg }
            }
        } err]} { fail ${cell}_${kind}_$c [lindex [split $err \n] 0] }
    }

    # the Verilog model under Icarus
    file mkdir build/iverilog
    foreach {case rel} {inside 0.05 outside 2.0} {
        set out build/iverilog/dfrbp_$case
        if {[catch {exec iverilog -g2012 -DREL_NS=$rel -o $out verilog/$cell.v tests/cases/dfrbp_reset_tb.v 2>@1} err]} {
            fail ${cell}_verilog_$case "iverilog: $err"; continue
        }
        catch {exec vvp -n $out 2>@1} log
        set viol [regexp {\$recovery\(RESET_B, CLK\) violation} $log]
        set hold [regexp {TB reset_hold ok} $log]
        set clean [regexp {TB clean_release Q=1 Q_N=0} $log]
        if {$case eq "inside"} {
            set ok [expr {$viol && $hold && $clean && [regexp {TB late_release Q=x} $log]}]
            set what "release $rel ns before the edge: violation [expr {$viol ? "reported" : "NOT reported"}], reset held [expr {$hold ? "ok" : "NOT"}], clean release [expr {$clean ? "ok" : "NOT"}]"
        } else {
            set ok [expr {!$viol && $hold && $clean && [regexp {TB late_release Q=1} $log]}]
            set what "release $rel ns before the edge: [expr {$viol ? "violation reported (wrongly)" : "no violation"}]"
        }
        if {$ok} { pass ${cell}_verilog_recovery_$case $what } else { fail ${cell}_verilog_recovery_$case "$what\n[string range $log 0 600]" }
    }
}
puts "# test_newflops: [expr {[clock seconds] - $t0}] s"
exit [expr {$::nfail ? 1 : 0}]
