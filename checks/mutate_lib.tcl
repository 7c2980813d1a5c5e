# Damage: a Liberty delay halved (sourced by checks/mutate.tcl). The
# cell_rise table of hs33_inv_1 A -> Y in a copy of lib/hs33_tt_3p30V_25C.lib is
# halved; the regeneration compare and the re-simulation check must catch it.
source tcl/libdiff.tcl
set d build/mutate/libhalf; file delete -force $d; file mkdir $d
foreach c {tt_3p30V_25C ss_3p00V_125C} { file copy -force lib/hs33_$c.lib $d/hs33_$c.lib }
set fh [open $d/hs33_tt_3p30V_25C.lib]; set t [read $fh]; close $fh
set i [string first "cell (hs33_inv_1)" $t]
set j [string first "cell_rise (" $t $i]
set k [string first "values (" $t $j]
set e [string first ");" $t $k]
set vals [string range $t $k $e]
set half [regsub -all {[0-9]+\.[0-9]+} $vals {[format %.5f [expr {\0 / 2.0}]]}]
set t [string replace $t $k $e [subst -nobackslashes -novariables $half]]
set fh [open $d/hs33_tt_3p30V_25C.lib w]; puts -nonewline $fh $t; close $fh
# 1. the regeneration compare (against the library regenerated from source,
#    build/regen/lib if the libregen test made it, else the committed one)
set ref [expr {[file exists build/regen/lib/hs33_tt_3p30V_25C.lib] ? "build/regen/lib/hs33_tt_3p30V_25C.lib" : "lib/hs33_tt_3p30V_25C.lib"}]
set tm [clock milliseconds]
set df [hatsel::libdiff::diff $ref $d/hs33_tt_3p30V_25C.lib]
record liberty_delay_halved hs33_inv_1 regen_compare $tm [list [expr {[llength $df] > 0}] "[llength $df] lines differ, first in [lindex $df 0 0]"]
# 2. the re-simulation check on the damaged library
set tm [clock milliseconds]
set ::env(HATSEL_LIB_DIR) $d; set ::env(CORNERS) tt_3p30V_25C
set out [sh "tclsh tests/test_char.tcl"]
unset ::env(HATSEL_LIB_DIR) ::env(CORNERS)
set hit [lindex [regexp -inline -line {^FAIL sim_hs33_inv_1.*$} $out] 0]
record liberty_delay_halved hs33_inv_1 resimulation $tm [list [expr {$hit ne ""}] [string range $hit 0 110]]
