# Usage: tclsh bench/flops/run.tcl CELL NETFILE [corners] [checks]
#   NETFILE: .spice (X-instance form, e.g. build/ext/CELL.spice) or .cdl
#   (converted to build/flops/CELL.spice first: exploration only, never a
#   release result). corners: tt, ss or PVT names such as ss_3p00V_m40C
#   (default "tt ss", i.e. tt_3p30V_25C ss_3p00V_125C); checks default "function float transp timing".
# Prints the float table, the timing and one PASS/FAIL line per check; the
# float check decides on all eight states (CLK x D x Q).
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [file normalize [info script]]] flops.tcl]
lassign $argv cell net corners checks
if {$net eq ""} { puts stderr "usage: tclsh bench/flops/run.tcl CELL NETFILE ?corners? ?checks?"; exit 2 }
if {$corners eq ""} { set corners {tt ss} }
if {$checks eq ""} { set checks {function float transp timing} }
if {[catch {foreach c $corners { flops::corner $c }} err]} { puts stderr $err; exit 2 }
set net [file normalize $net]
if {[file extension $net] eq ".cdl"} {
    puts "# exploration: hand-written CDL $net (no parasitics), not a release result"
    set net [flops::cdl2spice $net [file join [::hatsel::spice::builddir] flops $cell.spice]]
}
set res [flops::run_all $cell $net run_$cell $corners $checks]
set bad 0
foreach k $checks {
    if {$k eq "timing"} continue
    lassign [flops::verdict $res $k] ok why
    if {$ok} { puts "PASS ${cell}_$k" } else { puts "FAIL ${cell}_$k: $why"; set bad 1 }
}
exit $bad
