# Damaged Verilog models and a moved Liberty (sourced by checks/mutate.tcl,
# which defines record and sh; cellspan and scale_nums come from
# checks/mutate_lib.tcl): tests/test_vtiming.tcl on copies under
# build/mutate/vtiming must FAIL each damage on its own line.
#   hs33_dff17   the setup limit of D rising set to 0      -> _checks, and no
#                                                             report in Icarus
#   hs33_inv_1   A -> Y rise and fall delays exchanged (each
#                from the other edge's table)               -> _paths
#   hs33_dfrbp_1 the Icarus emulation removed (the specify
#                checks alone, which Icarus does not run)   -> no report
#   Liberty      hs33_nand2_1's first cell_rise and hs33_tgff24's first
#                rise_constraint x 1.2, models not rewritten -> _paths, _checks
set d build/mutate/vtiming; file delete -force $d; file mkdir $d/v
foreach f [glob verilog/hs33_*.v] { file copy $f $d/v/ }
proc vt_edit {file re sub} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regsub $re $t $sub t]} { error "mutate_vtiming: '$re' not found in $file" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}
vt_edit $d/v/hs33_dff17.v {tsetup_D_rise = [0-9.]+} {tsetup_D_rise = 0.0}
vt_edit $d/v/hs33_inv_1.v {\(A => Y\) = \(([0-9.]+), ([0-9.]+)\)} {(A => Y) = (\2, \1)}
vt_edit $d/v/hs33_dfrbp_1.v {`ifdef __ICARUS__.*`endif\n} {}
set t [clock milliseconds]
set out [sh "tclsh tests/test_vtiming.tcl -verilog $d/v hs33_dff17 hs33_inv_1 hs33_dfrbp_1 hs33_nand2_1"]
foreach {damage cell check re} {
    zero_setup_limit hs33_dff17      vtiming_values {^FAIL vtiming_hs33_dff17_checks: .*setup posedge D posedge CLK.*$}
    zero_setup_limit hs33_dff17      vtiming_icarus {^FAIL vtiming_hs33_dff17_setup_posedge_D_violated_plain: .*$}
    rise_fall_exchanged hs33_inv_1   vtiming_values {^FAIL vtiming_hs33_inv_1_paths: .*$}
    no_icarus_checks hs33_dfrbp_1    vtiming_icarus {^FAIL vtiming_hs33_dfrbp_1_removal_posedge_RESET_B_violated_plain: .*$}
} {
    set hit [lindex [regexp -inline -line $re $out] 0]
    record verilog_$damage $cell $check $t [list [expr {$hit ne ""}] [string range $hit 0 110]]
}
# the undamaged model of the same run passes
record verilog_damaged_others_pass hs33_nand2_1 vtiming_values $t [list [expr {[regexp -line {^PASS vtiming_hs33_nand2_1_paths } $out] && ![regexp -line {^FAIL vtiming_hs33_nand2_1} $out]}] "hs33_nand2_1 beside the damaged models"]

# the committed models against a Liberty that moved after they were written
set fh [open lib/hs33_tt_3p30V_25C.lib]; set lt [read $fh]; close $fh
foreach {c tb} {hs33_nand2_1 cell_rise hs33_tgff24 rise_constraint} {
    lassign [cellspan $lt $c] i e
    set j [string first "$tb (" $lt $i]; set k [string first "values (" $lt $j]; set v [string first ");" $lt $k]
    set lt [string replace $lt $k $v [scale_nums [string range $lt $k $v] 1.2]]
}
set fh [open $d/moved.lib w]; puts -nonewline $fh $lt; close $fh
set t [clock milliseconds]
set out [sh "tclsh tests/test_vtiming.tcl -lib $d/moved.lib hs33_nand2_1 hs33_tgff24 hs33_inv_1"]
foreach {what cell re} {
    delay hs33_nand2_1 {^FAIL vtiming_hs33_nand2_1_paths: .*$}
    limit hs33_tgff24  {^FAIL vtiming_hs33_tgff24_checks: .*$}
} {
    set hit [lindex [regexp -inline -line $re $out] 0]
    record verilog_${what}_stale_after_liberty $cell vtiming_values $t [list [expr {$hit ne ""}] [string range $hit 0 110]]
}
