# The flops of issue 12 (hs33_lrff19, hs33_tcff21, hs33_dfrbp_1): transistor
# count, function, floating nodes, transparency at tt and ss on the extracted
# netlist (the CDL when no extraction exists; floating nodes in all 8 states), clocked-gate count on CDL and
# extraction; for hs33_dfrbp_1 also the reset held while CLK toggles, the
# release of RESET_B around a clock edge (recovery/removal, measured, against
# the limits the Verilog writer takes from the Liberty) and the Verilog
# model's $removal check under Icarus. Prints PASS/FAIL lines.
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
    foreach m $meta log [flops::run_decks $decks] {
        lassign $m kind c offs vdd
        if {[catch {
            if {$kind eq "reset"} {
                lassign [flops::check_reset $log $vdd "$cell reset $c"] ok msg
                if {$ok} { pass ${cell}_reset_hold_$c $msg } else { fail ${cell}_reset_hold_$c $msg }
            } else {
                lassign [flops::check_recovery $log $offs $vdd "$cell recovery $c"] rec rem
                # the limits the Verilog writer takes from this corner's
                # Liberty (at tt the model's own) must cover the circuit: no
                # release the circuit mishandles may pass them unflagged. The
                # bench's offsets are from CLK's source; the Liberty's from
                # the pin, which the bench's inverter delays by ckd. No
                # $recovery (a limit <= 0) accepts every release before the
                # edge: the circuit must then need none (recovery <= 0).
                set r [flops::results $log "$cell recovery $c"]
                set ckd [expr {[flops::val $r ckmid] * 1e9 - 20.025}]
                set cks [expr {([flops::val $r ck80] - [flops::val $r ck20]) * 1e9}]
                set lib [dict get {tt lib/hs33_tt_3p30V_25C.lib ss lib/hs33_ss_3p00V_125C.lib} $c]
                set lr 0; set lm ""
                foreach k [hatsel::verilog_checks $cell RESET_B $lib] {
                    set v [dict get $k lim]
                    if {[dict get $k kind] eq "recovery" && $v > 0} { set lr $v }
                    if {[dict get $k kind] eq "removal" && $v > 0} { set lm $v }
                }
                set smax [dict get $::hatsel::verilog_point check_slew]
                if {$rec eq "" || $rem eq ""} { error "no recovery/removal found in the sweep ($rec, $rem)" }
                set rp [expr {$rec + $ckd}]; set mp [expr {$rem - $ckd}]
                set msg [format "from the CLK pin (%.3f ns after its source, 20-80 %% %.3f ns): release before the edge needed %.3f ns (limit %s), after the edge %.3f ns (limit %s, [file tail $lib])" \
                    $ckd $cks $rp [expr {$lr > 0 ? $lr : "none: 0"}] $mp [expr {$lm eq "" ? "none" : $lm}]]
                if {$cks > $smax} {
                    fail ${cell}_recovery_$c "$msg; the CLK slew is beyond the $smax ns the limits cover"
                } elseif {$lm ne "" && $rp <= $lr + 1e-9 && $mp <= $lm + 1e-9} {
                    pass ${cell}_recovery_$c $msg
                } else { fail ${cell}_recovery_$c $msg }
            }
        } err]} { fail ${cell}_${kind}_$c [lindex [split $err \n] 0] }
    }

    # the Verilog model under Icarus: reset held, a clean release, and a
    # release REL ns before the edge (negative: after it): inside the
    # model's removal window (half its limit after the edge) the model
    # reports $removal and Q is unknown; 2 ns before the edge the edge takes
    # D; beyond the window after it the edge is ignored, silently
    set fh [open verilog/$cell.v]; set vt [read $fh]; close $fh
    if {![regexp {tremoval_RESET_B_rise = ([0-9.]+)} $vt -> rm]} { fail ${cell}_verilog_removal "no removal limit in verilog/$cell.v"; continue }
    file mkdir build/iverilog
    foreach {case rel q nv} [list inside [expr {-$rm / 2}] x 1 before 2.0 1 0 after [expr {-$rm - 0.5}] 0 0] {
        set out build/iverilog/dfrbp_$case
        if {[catch {exec iverilog -g2012 -DREL_NS=$rel -o $out verilog/$cell.v tests/cases/dfrbp_reset_tb.v 2>@1} err]} {
            fail ${cell}_verilog_removal_$case "iverilog: $err"; continue
        }
        catch {exec vvp -n $out 2>@1} log
        set viol [regexp -all {\$removal\(posedge RESET_B, posedge CLK\) violation} $log]
        set all [regexp -all {violation} $log]
        set ok [expr {$viol == $nv && $all == $nv && [regexp {TB reset_hold ok} $log] && [regexp {TB clean_release Q=1 Q_N=0} $log] && [regexp "TB late_release Q=$q" $log]}]
        set what "release [format %.3f [expr {abs($rel)}]] ns [expr {$rel < 0 ? "after" : "before"}] the edge (\$removal limit $rm): $viol \$removal reports of $all, want $nv; Q=$q wanted, reset held, clean release"
        if {$ok} { pass ${cell}_verilog_removal_$case $what } else { fail ${cell}_verilog_removal_$case "$what\n[string range $log 0 600]" }
    }
}
puts "# test_newflops: [expr {[clock seconds] - $t0}] s"
exit [expr {$::nfail ? 1 : 0}]
