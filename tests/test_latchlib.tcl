# Latch and clock-gate Liberty against a different bench:
#   tclsh tests/test_latchlib.tcl
# The delay bench of bench/latch/latch.tcl (inputs driven through hv
# inverters, not the characterizer's ideal ramps; 10 fF on the output) is
# run at tt with the 20-80 % slew of each driven input measured too; the
# Liberty tables are read at that slew and 10 fF (bilinear, as a timer
# does) and must agree within 10 %: hs33_dlhq_1 D->Q and GATE->Q, hs33_lgcp_1
# CLK->GCLK, rise and fall. The same comparison on a copy whose cell_rise /
# cell_fall tables are halved must fail. Limit guards (issue 28,
# resim::scale_guards): D->Q rise's table scaled so the value read lands
# 1.1 x the stated delay limit (docs/char.md) past the bench's on each side
# (must FAIL) and 0.9 x inside (must PASS), judged by the same `within`.
# Liberty: $HATSEL_LIB if it holds the cell, else build/char/tt_3p30V_25C/
# <cell>.lib (hatsel::char <cell> -corner tt), else lib/hs33_tt_3p30V_25C.lib.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
# the limits table and guards (first: it sources tcl/hatsel.tcl, which
# sets globals of its own)
source [file join $root tests resim.tcl]
source [file join $root bench latch latch.tcl]
source [file join $root tcl liberty.tcl]
set tol 0.10
# the test's verdict: the table's value V within tol of the bench's SIM
proc within {v sim} { expr {abs(($v - $sim) / $sim) <= $::tol} }
set ext [file join [::hatsel::spice::builddir] ext]

proc libfile {cell} {
    set cands [list [file join [::hatsel::spice::builddir] char tt_3p30V_25C $cell.lib] lib/hs33_tt_3p30V_25C.lib]
    if {[info exists ::env(HATSEL_LIB)] && $::env(HATSEL_LIB) ne ""} { set cands [linsert $cands 0 $::env(HATSEL_LIB)] }
    foreach f $cands { if {[file readable $f] && [hatsel::lib::cell $f $cell] ne ""} { return $f } }
    return ""
}

# A copy of FILE with every cell_rise / cell_fall value halved
proc halved {file out} {
    set o {}
    set in 0
    foreach l [split [hatsel::spice::slurp $file] \n] {
        if {[regexp {^\s*cell_(rise|fall) \(} $l]} { set in 1 }
        if {$in && [regexp {^\s*\"[-0-9., ]+\"} $l]} {
            set l [regsub -all {[-0-9.]+} $l {[expr {\0 / 2.0}]}]
            set l [subst -nobackslashes -novariables $l]
        }
        if {$in && [regexp {^\s*\}\s*$} $l]} { set in 0 }
        lappend o $l
    }
    hatsel::spice::write_file $out [join $o \n]
    return $out
}

# measurements: name -> {cell pin related table input-slew-measure}
set checks {
    dq_r {hs33_dlhq_1 Q D cell_rise sdr}
    dq_f {hs33_dlhq_1 Q D cell_fall sdf}
    gq_r {hs33_dlhq_1 Q GATE cell_rise sgr}
    gq_f {hs33_dlhq_1 Q GATE cell_fall sgr2}
    cg_r {hs33_lgcp_1 GCLK CLK cell_rise scr}
    cg_f {hs33_lgcp_1 GCLK CLK cell_fall scf}
}
# 20-80 % slews of the driven inputs at the edges the delays start from
set slewm {
    hs33_dlhq_1 {sdr d rise 1 sdf d fall 1 sgr gate rise 1 sgr2 gate rise 2}
    hs33_lgcp_1 {scr clk rise 1 scf clk fall 1}
}
set decks {}
set libs {}
foreach cell {hs33_dlhq_1 hs33_lgcp_1} {
    set f [libfile $cell]
    if {$f eq ""} { puts "FAIL latchlib_$cell: no Liberty holding it (hatsel::char $cell -corner tt)"; exit 1 }
    if {![file readable $ext/$cell.spice]} { puts "FAIL latchlib_$cell: no $ext/$cell.spice (make extract)"; exit 1 }
    dict set libs $cell $f
    lassign [latchbench::deck_delay $cell $ext/$cell.spice tt] text vdd
    set m ""
    foreach {nm node edge k} [dict get $slewm $cell] {
        lassign [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}] a b
        append m "meas tran $nm trig v($node) val=[expr {$a * $vdd}] $edge=$k targ v($node) val=[expr {$b * $vdd}] $edge=$k\necho R $nm \$&$nm\n"
    }
    set text [string map [list "echo FLOPS_DONE" "${m}echo FLOPS_DONE"] $text]
    lappend decks [flops::writedeck [latchbench::dir libcheck] $cell.sp $text]
}
set res [dict create]
foreach cell {hs33_dlhq_1 hs33_lgcp_1} log [flops::run_decks $decks 2] {
    set res [dict merge $res [flops::results $log $cell]]
}
set dmg [halved [dict get $libs hs33_dlhq_1] [file join [::hatsel::spice::builddir] flops latch_libcheck damaged.lib]]
set dmg2 [halved [dict get $libs hs33_lgcp_1] [file join [::hatsel::spice::builddir] flops latch_libcheck damaged2.lib]]
dict for {nm c} $checks {
    lassign $c cell pin rel table sm
    if {![dict exists $res $nm] || ![dict exists $res $sm]} { puts "FAIL latchlib_$nm: bench gave no value"; continue }
    set sim [expr {[lindex [dict get $res $nm] 0] * 1e9}]
    set sl [expr {[lindex [dict get $res $sm] 0] * 1e9}]
    set v [hatsel::lib::arc [dict get $libs $cell] $cell $pin $rel $table $sl 0.01]
    set e [expr {($v - $sim) / $sim}]
    set msg [format "%s %s->%s %s at slew %.3f ns, 10 fF: bench %.4f ns, table %.4f ns (%+.1f %%)" $cell $rel $pin $table $sl $sim $v [expr {100 * $e}]]
    if {[within $v $sim]} { puts "PASS latchlib_$nm ($msg)" } else { puts "FAIL latchlib_$nm: $msg" }
    if {$nm eq "dq_r"} { resim::scale_guards latchlib_delay [file dirname $dmg] [dict get $libs $cell] $cell $pin $rel $table $sl 0.01 $sim within }
    set d [hatsel::lib::arc [expr {$cell eq "hs33_dlhq_1" ? $dmg : $dmg2}] $cell $pin $rel $table $sl 0.01]
    set de [expr {($d - $sim) / $sim}]
    if {abs($de) > $tol} { puts [format "PASS latchlib_${nm}_damaged (halved table caught: %+.1f %%)" [expr {100 * $de}]] } else {
        puts [format "FAIL latchlib_${nm}_damaged: the halved table passed (%+.1f %%)" [expr {100 * $de}]]
    }
}
