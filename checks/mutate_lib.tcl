# Damaged Liberty copies (sourced by checks/mutate.tcl). One copy of
# lib/hs33_tt_3p30V_25C.lib carries three damages in three cells, each of which the
# re-simulation (tests/test_char.tcl, its own bench) must catch on its own
# FAIL line:
#   hs33_inv_1  A -> Y cell_rise table halved        -> sim_hs33_inv_1_*
#   hs33_nor2_1 pin B capacitance (all three) doubled -> simcap_hs33_nor2_1_B_*
#   hs33_mux2_1 every leakage value tripled          -> simleak_hs33_mux2_1_*
# A second copy flips hs33_nor2_1's B -> Y timing_sense: the arcs test
# (tests/test_arcs.tcl, arcs derived from the function) must catch it.
# (The former "regen_compare" guard diffed this edited copy against the
# regenerated library: it could only fail if the diff routine itself was
# broken, so it guarded nothing and is gone. The regeneration test,
# tests/test_libregen.tcl, compares the committed library with a fresh one.)
set d build/mutate/libhalf; file delete -force $d; file mkdir $d
set fh [open lib/hs33_tt_3p30V_25C.lib]; set lt [read $fh]; close $fh
# the text span of cell C's group
proc cellspan {t c} {
    set i [string first "cell ($c)" $t]
    set j [string first "\n  cell (" $t [expr {$i + 1}]]
    return [list $i [expr {$j < 0 ? [string length $t] : $j}]]
}
proc scale_nums {s f} {
    subst -nobackslashes -novariables [regsub -all {[0-9]+\.[0-9]+} $s "\[format %.8f \[expr {\\0 * $f}\]\]"]
}
# 1. inv_1 cell_rise halved
lassign [cellspan $lt hs33_inv_1] i e
set j [string first "cell_rise (" $lt $i]; set k [string first "values (" $lt $j]; set v [string first ");" $lt $k]
set lt [string replace $lt $k $v [scale_nums [string range $lt $k $v] 0.5]]
# 2. nor2_1 pin B capacitances doubled
lassign [cellspan $lt hs33_nor2_1] i e
set j [string first "pin (B)" $lt $i]; set k [string first "max_transition" $lt $j]
set lt [string replace $lt $j $k [scale_nums [string range $lt $j $k] 2.0]]
# 3. mux2_1 leakage tripled (cell_leakage_power and every when-group value)
lassign [cellspan $lt hs33_mux2_1] i e
set j [string first "cell_leakage_power" $lt $i]; set k [string first "pg_pin (" $lt $j]
set lt [string replace $lt $j $k [scale_nums [string range $lt $j $k] 3.0]]
set fh [open $d/hs33_tt_3p30V_25C.lib w]; puts -nonewline $fh $lt; close $fh

set tm [clock milliseconds]
# the three damaged cells, the chain's hs33_inv_4 and two undamaged cells
# (their PASS shows the FAILs are the damages', not the bench's)
set ::env(HATSEL_LIB_DIR) $d; set ::env(CORNERS) tt_3p30V_25C
set ::env(RESIM_CELLS) {hs33_inv_1 hs33_nor2_1 hs33_mux2_1 hs33_inv_4 hs33_nand2_1 hs33_a21oi_1}
set out [sh "tclsh tests/test_char.tcl"]
unset ::env(HATSEL_LIB_DIR) ::env(CORNERS) ::env(RESIM_CELLS)
foreach {cell check re} {
    hs33_inv_1  resimulation_delay       {^FAIL sim_hs33_inv_1_A_.*$}
    hs33_nor2_1 resimulation_capacitance {^FAIL simcap_hs33_nor2_1_B_.*$}
    hs33_mux2_1 resimulation_leakage     {^FAIL simleak_hs33_mux2_1_.*$}
} {
    set hit [lindex [regexp -inline -line $re $out] 0]
    record liberty_damaged $cell $check $tm [list [expr {$hit ne ""}] [string range $hit 0 110]]
}
# the undamaged cells of the same copy must pass (the FAILs are the damages')
# (chain_delay runs through hs33_inv_1: its FAIL is the first damage's too)
set chain [lindex [regexp -inline -line {^FAIL chain_delay_tt.*$} $out] 0]
record liberty_damaged hs33_inv_1 chain_delay $tm [list [expr {$chain ne ""}] [string range $chain 0 110]]
set others [regexp -all -inline -line {^FAIL (?!sim_hs33_inv_1_|simcap_hs33_nor2_1_B_|simleak_hs33_mux2_1_|chain_delay_tt)\S+} $out]
record liberty_damaged_others_pass - resimulation $tm [list [expr {![llength $others] && [regexp -line {^PASS sim_} $out]}] \
    "[regexp -all -line {^PASS} $out] PASS; other FAILs: [string range [join $others {, }] 0 80]"]

# the arcs test on a copy with nor2_1 B -> Y's timing_sense flipped
file mkdir $d/arcs
lassign [cellspan $lt hs33_nor2_1] i e
set j [string first {related_pin : "B";} $lt $i]; set k [string first "timing_sense" $lt $j]
set a [string replace $lt $k [string first ";" $lt $k] "timing_sense : positive_unate;"]
set fh [open $d/arcs/hs33_tt_3p30V_25C.lib w]; puts -nonewline $fh $a; close $fh
set tm [clock milliseconds]
set out [sh "tclsh tests/test_arcs.tcl $d/arcs/hs33_tt_3p30V_25C.lib"]
set hit [lindex [regexp -inline -line {^FAIL arcs_hs33_nor2_1: .*sense.*$} $out] 0]
record timing_sense_flipped hs33_nor2_1 arcs $tm [list [expr {$hit ne ""}] [string range $hit 0 110]]
