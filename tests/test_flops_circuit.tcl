# Flip-flop circuits after extraction (issue 4, circuit part): function,
# floating nodes (all eight states CLK x D x Q), transparency at tt and ss,
# timing report at tt, clocked gate count, transistor count, and damaged
# copies of hs33_dff17 that the checks must catch (one, cut_e_pullup, is a
# real floating node that only the float check sees). The netlist is always
# the extraction in <build>/ext: a missing one FAILS (make extract), the
# hand-written CDL is never used in its place. Prints "PASS name" /
# "FAIL name: why"; exit 1 on any FAIL. Run outputs: build/flops/.
#   tclsh tests/test_flops_circuit.tcl ?CELL...?   (cells given: only their
#   circuit checks, no clocked-gate count nor damaged copies)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source bench/flops/flops.tcl
source checks/clkgates.tcl
source tcl/hatsel.tcl
source tcl/corners.tcl
set ::nfail 0
proc pass {n {m ""}} { puts "PASS $n[expr {$m eq "" ? "" : " ($m)"}]" }
proc fail {n m} { puts "FAIL $n: $m"; incr ::nfail }

set want {hs33_dff17 17 hs33_tgff24 24}
if {[llength $argv]} { set want [dict filter $want script {k v} {expr {$k in $argv}}] }
foreach {cell n} $want {
    set cdl cdl/$cell.cdl
    set fh [open $cdl]; set t [read $fh]; close $fh
    set cnt [regexp -all -line {^M} $t]
    if {$cnt == $n} { pass ${cell}_count "$cnt transistors" } else { fail ${cell}_count "$cnt transistors, want $n" }
    # the extraction or nothing: a missing one fails every circuit check
    if {[catch {::hatsel::spice::netfile $cell ext} net]} {
        foreach k {function transp float timing_tt} { fail ${cell}_$k $net }
        continue
    }
    set tag ext_$cell
    puts "# $cell: Magic extraction $net"
    set res [flops::run_all $cell $net $tag]
    foreach k {function transp} {
        lassign [flops::verdict $res $k] ok why
        if {$ok} { pass ${cell}_$k "tt ss, $tag" } else { fail ${cell}_$k $why }
    }
    lassign [flops::verdict $res float] ok why
    if {$ok} { pass ${cell}_float "8 states CLK x D x Q, +-1 uA, tt ss" } else { fail ${cell}_float $why }
    lassign [lindex [dict get $res timing,tt] 0] ok t
    if {!$ok || [llength $t] <= 2} { fail ${cell}_timing_tt $t; continue }
    # the bench's clock-to-Q (CLK from an hs33 inverter, 10 fF) must lie in
    # the committed typ Liberty's CLK->Q range at 10 fF over input slews
    # 0.02-0.3 ns, within 10 %: a broken cell or a wrong table is out of it
    set bad {}
    set tabs [hatsel::corners::tables lib/hs33_tt_3p30V_25C.lib $cell]
    foreach e {rise fall} {
        set k [list Q CLK "" cell_$e]
        if {![dict exists $tabs $k]} { lappend bad "no CLK->Q cell_$e in lib/hs33_tt_3p30V_25C.lib"; continue }
        lassign [dict get $tabs $k] i1 i2 vals
        set j [lsearch -exact -real $i2 0.01]
        if {$j < 0} { lappend bad "no 0.01 pF column in the CLK->Q table"; continue }
        set col {}
        for {set i 0} {$i < [llength $i1]} {incr i} {
            if {[lindex $i1 $i] <= 0.3} { lappend col [lindex $vals [expr {$i * [llength $i2] + $j}]] }
        }
        set lo [expr {0.9 * [tcl::mathfunc::min {*}$col]}]; set hi [expr {1.1 * [tcl::mathfunc::max {*}$col]}]
        set cq [dict get $t cq_$e]
        if {$cq < $lo || $cq > $hi} { lappend bad [format "clock-to-Q %s %.3f ns outside the Liberty's %.3f-%.3f" $e $cq $lo $hi] }
    }
    if {[dict get $t setup_rise] eq "" || [dict get $t setup_fall] eq ""} { lappend bad "no setup found" }
    if {[llength $bad]} { fail ${cell}_timing_tt [join $bad "; "] } else { pass ${cell}_timing_tt [join $t " "] }
}

if {[llength $argv]} { exit [expr {$::nfail ? 1 : 0}] }
# clocked gates
set r [clkgates cdl/hs33_tgff24.cdl]
if {[dict get $r total] == 12} {
    pass clkgates_tgff24 "direct [dict get $r direct] + local [dict get $r local] = 12"
} else { fail clkgates_tgff24 "found [dict get $r total], want 12" }
set r [clkgates cdl/hs33_dff17.cdl]
if {[dict get $r local] == 0 && [llength [dict get $r nets]] == 0} {
    pass clkgates_dff17 "direct [dict get $r direct], no local clock inverter"
} else { fail clkgates_dff17 "local clock nets [dict get $r nets]" }

# Damaged copies (build/flops/faults, never the source), from the CDL: a
# check catches a fault when it fails on the copy; the float check only
# with a (corner, state, node) that the intact CDL passes (the intact dff17
# fails node k in the Q != D states, issue 13 item 7).
set fdir build/flops/faults; file mkdir $fdir
proc float_bad {res} {
    set bad {}
    dict for {k v} $res {
        lassign [split $k ,] kd c
        if {$kd ne "float"} continue
        foreach e $v {
            if {[llength $e] < 3} { lappend bad "$c error"; continue }
            foreach {n x} [lindex $e 2] { if {[string match *!* $x]} { lappend bad "$c [join [lindex $e 1] {}] $n" } }
        }
    }
    return $bad
}
# swap: exchange the nets D and CLK on every device terminal
set faults {
    hs33_dff17 intact        {}
    hs33_dff17 swap_d_clk    swap
    hs33_dff17 cut_crosscpl  {{MNM3 QS QB VSS} {MNM3 QS cut_gate VSS}}
    hs33_dff17 cut_e_slave   {{MPM2 QB QS e VDD} {MPM2 QB QS e_cut VDD}}
    hs33_dff17 cut_e_pullup  {{MPM4 e x2 VDD} {MPM4 e_cut x2 VDD}}
    hs33_tgff24 intact       {}
    hs33_tgff24 cut_keeper   {{MN4 m3 cki m1} {MN4 m3 cki m1_cut} {MP4 m3 ckb m1} {MP4 m3 ckb m1_cut}}
}
foreach {cell name map} $faults {
    set fh [open cdl/$cell.cdl]; set src [read $fh]; close $fh
    if {$map eq "swap"} {
        set t ""
        foreach line [split $src \n] {
            if {[string match M* $line]} { set line [join [lmap w $line {expr {$w eq "D" ? "CLK" : ($w eq "CLK" ? "D" : $w)}}]] }
            append t $line \n
        }
    } else { set t [string map $map $src] }
    if {$name ne "intact" && $t eq $src} { fail fault_$name "substitution did not apply"; continue }
    set f $fdir/${cell}_$name.cdl
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    set net [flops::cdl2spice $f $fdir/${cell}_$name.spice]
    set checks [expr {$name eq "intact" ? "float" : "function float transp"}]
    set res [flops::run_all $cell [file normalize $net] fault_${cell}_$name {tt} $checks 0]
    if {$name eq "intact"} { set base($cell) [float_bad $res]; continue }
    set caught {}
    foreach k {function transp} {
        lassign [flops::verdict $res $k] ok why
        if {!$ok} { lappend caught "$k ([string range $why 0 90])" }
    }
    set new [lmap b [float_bad $res] {expr {$b in $base($cell) ? [continue] : $b}}]
    if {[llength $new]} { lappend caught "float ([string range [join $new {, }] 0 90])" }
    set nm [expr {$cell eq "hs33_dff17" ? "fault_$name" : "fault_${cell}_$name"}]
    if {[llength $caught]} { pass $nm "caught by [join $caught {; }]" } else { fail $nm "no check caught it" }
}
exit [expr {$::nfail ? 1 : 0}]
