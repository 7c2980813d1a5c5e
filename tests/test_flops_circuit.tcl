# Flip-flop circuits from their CDL (issue 4, circuit part): function,
# floating nodes, transparency at tt and ss, timing report at tt, clocked
# gate count, transistor count, and three damaged copies of hs33_dff17 that
# the checks must catch. Prints "PASS name" / "FAIL name: why"; exit 1 on
# any FAIL. Run outputs: build/flops/.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source bench/flops/flops.tcl
source checks/clkgates.tcl
set ::nfail 0
proc pass {n {m ""}} { puts "PASS $n[expr {$m eq "" ? "" : " ($m)"}]" }
proc fail {n m} { puts "FAIL $n: $m"; incr ::nfail }

proc float_split {res} { flops::float_split $res }

set want {hs33_dff17 17 hs33_tgff24 24}
foreach {cell n} $want {
    set cdl cdl/$cell.cdl
    set fh [open $cdl]; set t [read $fh]; close $fh
    set cnt [regexp -all -line {^M} $t]
    if {$cnt == $n} { pass ${cell}_count "$cnt transistors" } else { fail ${cell}_count "$cnt transistors, want $n" }
    # after extraction when the layout exists (CI always extracts first);
    # the hand-written CDL otherwise (the circuit proof before layout)
    if {[file exists build/ext/$cell.spice]} {
        set net build/ext/$cell.spice; set tag ext_$cell
        puts "# $cell: Magic extraction build/ext/$cell.spice"
    } else {
        set net [flops::cdl2spice $cdl build/flops/$cell.spice]; set tag cdl_$cell
        puts "# $cell: no extraction yet, hand-written CDL"
    }
    set res [flops::run_all $cell [file normalize $net] $tag]
    foreach k {function transp} {
        lassign [flops::verdict $res $k] ok why
        if {$ok} { pass ${cell}_$k "tt ss, $tag" } else { fail ${cell}_$k $why }
    }
    lassign [float_split $res] ok why notes
    if {$ok} { pass ${cell}_float "4 states Q=D, +-1 uA, tt ss" } else { fail ${cell}_float $why }
    if {$notes ne ""} { puts "# NOTE ${cell}: states with D changed after the edge: $notes" }
    lassign [lindex [dict get $res timing,tt] 0] ok t
    if {$ok && [llength $t] > 2} { pass ${cell}_timing_tt [join $t " "] } else { fail ${cell}_timing_tt $t }
}

# clocked gates
set r [clkgates cdl/hs33_tgff24.cdl]
if {[dict get $r total] == 12} {
    pass clkgates_tgff24 "direct [dict get $r direct] + local [dict get $r local] = 12"
} else { fail clkgates_tgff24 "found [dict get $r total], want 12" }
set r [clkgates cdl/hs33_dff17.cdl]
if {[dict get $r local] == 0 && [llength [dict get $r nets]] == 0} {
    pass clkgates_dff17 "direct [dict get $r direct], no local clock inverter"
} else { fail clkgates_dff17 "local clock nets [dict get $r nets]" }

# damaged copies of hs33_dff17 (build/flops/faults, never the source)
set fdir build/flops/faults; file mkdir $fdir
set fh [open cdl/hs33_dff17.cdl]; set src [read $fh]; close $fh
set faults {
    swap_d_clk    swap
    cut_crosscpl  {{MNM3 QS QB VSS} {MNM3 QS cut_gate VSS}}
    cut_e_slave   {{MPM2 QB QS e VDD} {MPM2 QB QS e_cut VDD}}
    cut_e_pullup  {{MPM4 e x2 VDD} {MPM4 e_cut x2 VDD}}
}
foreach {name map} $faults {
    if {$map eq "swap"} {
        # exchange the nets D and CLK on every device terminal
        set t ""
        foreach line [split $src \n] {
            if {[string match M* $line]} { set line [join [lmap w $line {expr {$w eq "D" ? "CLK" : ($w eq "CLK" ? "D" : $w)}}]] }
            append t $line \n
        }
    } else { set t [string map $map $src] }
    if {$t eq $src} { fail fault_$name "substitution did not apply"; continue }
    set f $fdir/hs33_dff17_$name.cdl
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    set net [flops::cdl2spice $f $fdir/hs33_dff17_$name.spice]
    set res [flops::run_all hs33_dff17 [file normalize $net] fault_$name {tt} {function float transp} 0]
    set caught {}
    foreach k {function transp} {
        lassign [flops::verdict $res $k] ok why
        if {!$ok} { lappend caught "$k ([string range $why 0 90])" }
    }
    lassign [float_split $res] ok why notes
    if {!$ok} { lappend caught "float ([string range $why 0 90])" }
    if {[llength $caught]} { pass fault_$name "caught by [join $caught {; }]" } else { fail fault_$name "no check caught it" }
}
exit [expr {$::nfail ? 1 : 0}]
