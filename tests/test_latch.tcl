# Latch and clock gate after extraction: tclsh tests/test_latch.tcl ?-measure? ?EXT_DIR?
#   transparency and hold of hs33_dlhq_1, glitch-free gating of hs33_lgcp_1,
#   at tt and ss, on build/ext/<cell>.spice (bench/latch/latch.tcl); then the
#   guards: the same benches on damaged copies must FAIL (the latch with D and
#   GATE swapped, the clock gate with CLK and GATE swapped, and the clock gate
#   with its latch held transparent and its feedback cut: a plain AND).
# -measure also prints input capacitances and delays (no PASS/FAIL) for the
#   latch and the clock gate (charge over a ramp), the antenna pin and the
#   decaps between the rails (small-signal at 1 MHz, bias as a fraction of VDD).
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root bench latch latch.tcl]
set measure [expr {[lsearch $argv -measure] >= 0}]
set argv [lsearch -all -inline -not $argv -measure]
set ext [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root build ext]}]
set corners {tt ss}
set jobs 3

# The clock gate with its latch held transparent and its feedback cut:
# devices gated by CLK that do not drive ckb (the input pMOS, the feedback
# nMOS) get VSS on the gate, those gated by ckb inside the latch (the input
# nMOS, the feedback pMOS) VDD. What is left is GCLK = CLK & GATE.
proc damage_nolatch {in out} {
    set fh [open $in]; set lines [split [read $fh] \n]; close $fh
    set devs {}
    foreach l $lines { if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ (sg13_hv_[np]mos)} $l -> d g s m]} { lappend devs [list $d $g $s $m] } }
    # ckb: the drain the CLK inverter's nMOS and pMOS share
    set ckb ""
    foreach a $devs { foreach b $devs {
        lassign $a d1 g1 s1 m1; lassign $b d2 g2 s2 m2
        if {$g1 ne "CLK" || $g2 ne "CLK" || $m1 ne "sg13_hv_nmos" || $m2 ne "sg13_hv_pmos"} continue
        foreach n [list $d1 $s1] { if {$n ni {VDD VSS} && $n in [list $d2 $s2]} { set ckb $n } }
    } }
    if {$ckb eq ""} { error "damage_nolatch: no CLK inverter in $in" }
    set o {}; set n 0
    foreach l $lines {
        if {[regexp {^(X\S+) (\S+) (\S+) (\S+) (.*)$} $l -> x d g s rest] && [regexp {sg13_hv_([np])mos} $rest -> t]} {
            set new $g
            if {$g eq "CLK" && $ckb ni [list $d $s]} { set new VSS }
            if {$g eq $ckb && $t eq "n" && "VSS" in [list $d $s] && "GCLK" ni [list $d $s]} { set new VDD }
            if {$g eq $ckb && $t eq "p" && "VDD" ni [list $d $s]} { set new VDD }
            if {$new ne $g} { incr n }
            set l "$x $d $new $s $rest"
        }
        lappend o $l
    }
    if {$n != 4} { error "damage_nolatch: changed $n gates, expected 4 (input and feedback enables)" }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh [join $o \n]; close $fh
    return $out
}

# name cell netlist corner kind swap expect(1 pass, 0 fail)
set runs {}
foreach c $corners {
    lappend runs [list dlhq_transp_$c hs33_dlhq_1 $ext/hs33_dlhq_1.spice $c transp {} 1]
    lappend runs [list lgcp_glitch_$c hs33_lgcp_1 $ext/hs33_lgcp_1.spice $c glitch {} 1]
}
set dmg [file join $root build latch damaged]
lappend runs [list guard_dlhq_swapped hs33_dlhq_1 $ext/hs33_dlhq_1.spice tt transp {D GATE} 0]
lappend runs [list guard_lgcp_swapped hs33_lgcp_1 $ext/hs33_lgcp_1.spice tt glitch {CLK GATE} 0]
lappend runs [list guard_lgcp_nolatch hs33_lgcp_1 $dmg/hs33_lgcp_1_nolatch.spice tt glitch {} 0]

set decks {}; set ok_runs {}
foreach r $runs {
    lassign $r name cell net corner kind swap expect
    if {![file exists $ext/$cell.spice]} { puts "FAIL latch_$name: no extracted netlist $ext/$cell.spice (make extract)"; continue }
    if {[string match *nolatch* $net] && [catch {damage_nolatch $ext/$cell.spice $net} err]} {
        puts "FAIL latch_$name: $err"; continue
    }
    lassign [latchbench::deck_$kind $cell $net $corner $swap] text vdd
    set d [latchbench::dir $name]
    lappend decks [flops::writedeck $d $name.sp $text]
    lappend ok_runs [concat $r $vdd]
}
set t0 [clock milliseconds]
puts "# [llength $decks] benches, $jobs at a time"
set logs [flops::run_decks $decks $jobs]
foreach r $ok_runs log $logs {
    lassign $r name cell net corner kind swap expect vdd
    if {[catch {latchbench::check_$kind $log $vdd} res]} { set res [list 0 "bench error: [lindex [split $res \n] 0]"] }
    lassign $res ok why
    if {$expect} {
        if {$ok} { puts "PASS latch_$name ($why)" } else { puts "FAIL latch_$name: $why" }
    } elseif {$ok} {
        puts "FAIL latch_$name: the damaged copy passed ($why)"
    } else {
        puts "PASS latch_$name (damaged copy caught: $why)"
    }
}
puts [format "# benches %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {!$measure} { exit 0 }

# ---- measurements (informational) ----------------------------------------
set caps {
    hs33_dlhq_1 {D GATE Q VDD VSS} {D {GATE 1} D {GATE 0} GATE {D 0} GATE {D 1}}
    hs33_lgcp_1 {CLK GATE GCLK VDD VSS} {CLK {GATE 1} CLK {GATE 0} GATE {CLK 0} GATE {CLK 1}}
}
set decks {}; set what {}
foreach c $corners {
    foreach {cell order list} $caps {
        if {![file exists $ext/$cell.spice]} continue
        foreach {pin held} $list {
            lassign [latchbench::deck_cap $cell $ext/$cell.spice $c $order $pin $held] text
            set d [latchbench::dir m_$c]
            set nm cap_${cell}_${pin}_[join $held _]
            lappend decks [flops::writedeck $d $nm.sp $text]; lappend what [list $c $nm]
        }
    }
    # small-signal: the decaps between the rails, the antenna pin at 0, VDD/2, VDD
    foreach {cell order pin biases} {hs33_decap_4 {VDD VSS} VDD 1 hs33_decap_8 {VDD VSS} VDD 1
                                     hs33_antenna {A VDD VSS} A {0 0.5 1}} {
        if {![file exists $ext/$cell.spice]} continue
        foreach b $biases {
            lassign [latchbench::deck_ac $cell $ext/$cell.spice $c $order $pin $b] text
            set d [latchbench::dir m_$c]
            set nm ac_${cell}_${pin}_at_$b
            lappend decks [flops::writedeck $d $nm.sp $text]; lappend what [list $c $nm]
        }
    }
    foreach cell {hs33_dlhq_1 hs33_lgcp_1} {
        lassign [latchbench::deck_delay $cell $ext/$cell.spice $c] text
        set d [latchbench::dir m_$c]
        lappend decks [flops::writedeck $d delay_$cell.sp $text]; lappend what [list $c delay_$cell]
    }
}
foreach w $what log [flops::run_decks $decks $jobs] {
    lassign $w c nm
    if {[catch {flops::results $log $nm} r] || ![dict size $r]} { puts "# $c $nm: no result"; continue }
    dict for {k v} $r {
        set x [lindex $v 0]
        if {$k eq "cap"} { puts [format "# %s %-40s %7.2f fF" $c $nm [expr {$x * 1e15}]] } else {
            puts [format "# %s %-20s %-6s %7.1f ps" $c $nm $k [expr {$x * 1e12}]]
        }
    }
}
