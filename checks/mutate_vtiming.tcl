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
#   limit guards (issue 28, at the end): values one stated `verilog_value`
#                unit off must FAIL alone, kept values PASS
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

# ---- limit guards (issue 28): the stated `verilog_value` limit of
# docs/char.md (resim::stated), never test_vtiming's own criterion. The
# models print 5 decimals, so "past" is the limit on that grid (one unit,
# 0.00001 ns) and "inside" the largest offset on it below the limit (0: the
# value kept). One run of test_vtiming on copies each with one value moved:
#   limit_verilog_value_paths_past_plus    nand2_1 A->Y rise + past  -> FAIL naming A->Y only
#   limit_verilog_value_paths_past_minus   nor2_1 B->Y fall - past   -> FAIL naming B->Y only
#   limit_verilog_value_checks_past_plus   tgff24 hold of D fall + past -> FAIL naming that hold only
#   limit_verilog_value_checks_past_minus  dlhq_1 setup of D rise - past -> FAIL naming that setup only
#   limit_verilog_value_paths_inside       and2_1 A->X rise + inside -> PASS
#   limit_verilog_value_checks_inside      dff17 CLK high width + inside -> PASS
# Every other line of the damaged models (their other paths, checks and
# Icarus benches) must PASS, and the FAIL must show the model and Liberty
# values exactly the offset apart (a damage that missed proves nothing).
# (resim may be loaded already, with state of another guard's: keep it)
if {![llength [info commands ::resim::stated]]} { source tests/resim.tcl }
set vt_lim [dict get [resim::stated verilog_value] limit]
set vt_unit 0.00001
set vt_past [expr {max(1, int(ceil($vt_lim / $vt_unit - 1e-6))) * $vt_unit}]
set vt_inside [expr {$vt_past - $vt_unit}]
set d build/mutate/vtiming_limit; file delete -force $d; file mkdir $d
# cell, variant, offset, what is moved ({path REL OUT 0|1 (rise|fall)} or
# {check SPECPARAM}), what the FAIL must name (past) or "" (inside: PASS)
set vt_cases [list \
    hs33_nand2_1 paths_past_plus    $vt_past   {path A Y 0} "A->Y" \
    hs33_nor2_1  paths_past_minus   -$vt_past  {path B Y 1} "B->Y" \
    hs33_tgff24  checks_past_plus   $vt_past   {check thold_D_fall} "hold negedge D posedge CLK" \
    hs33_dlhq_1  checks_past_minus  -$vt_past  {check tsetup_D_rise} "setup posedge D negedge GATE" \
    hs33_and2_1  paths_inside       $vt_inside {path A X 0} "" \
    hs33_dff17   checks_inside      $vt_inside {check twidth_CLK_high} ""]
set vt_set {}
foreach {cell variant off item name} $vt_cases {
    set fh [open verilog/$cell.v]; set t [read $fh]; close $fh
    if {[lindex $item 0] eq "path"} {
        lassign $item - rel o k
        if {![regexp -indices "\\($rel => $o\\) = \\((\[0-9.\]+), (\[0-9.\]+)\\)" $t - a b]} { error "mutate_vtiming: no path $rel => $o in $cell" }
        set at [lindex [list $a $b] $k]
    } else {
        if {![regexp -indices "[lindex $item 1] = (\[0-9.\]+)" $t - at]} { error "mutate_vtiming: no [lindex $item 1] in $cell" }
    }
    set old [string range $t {*}$at]; set new [format %.5f [expr {$old + $off}]]
    set t [string replace $t {*}$at $new]
    set fh [open $d/$cell.v w]; puts -nonewline $fh $t; close $fh
    dict set vt_set $cell [list $old $new]
}
set t [clock milliseconds]
set out [sh "tclsh tests/test_vtiming.tcl -verilog $d [dict keys $vt_set]"]
# the damaged lines (each judged by its own guard below); every other line
# of the run must PASS
set vt_targets {}
foreach {cell variant off item name} $vt_cases {
    lappend vt_targets "vtiming_${cell}_[expr {[lindex $item 0] eq "path" ? "paths" : "checks"}]"
}
set vt_lines [regexp -all -inline -line {^(?:PASS|FAIL) \S+} $out]
set vt_bad [lmap l $vt_lines {expr {[string match FAIL* $l] && [string trimright [lindex $l 1] :] ni $vt_targets ? [lindex $l 1] : [continue]}}]
set vt_np [llength [lsearch -all $vt_lines PASS*]]
foreach {cell variant off item name} $vt_cases {
    lassign [dict get $vt_set $cell] old new
    set line vtiming_${cell}_[expr {[lindex $item 0] eq "path" ? "paths" : "checks"}]
    set target [lindex [regexp -inline -line "^(?:PASS|FAIL) $line\[ :\].*\$" $out] 0]
    set what [expr {[lindex $item 0] eq "path" ? "[lindex $item 1]->[lindex $item 2] [lindex {rise fall} [lindex $item 3]]" : [lindex $item 1]}]
    set why "$cell $what $old -> $new ([format %+.5f $off] ns, stated limit $vt_lim ns)"
    if {$target eq ""} {
        set ok 0; append why ": no $line line"
    } elseif {$name eq ""} {
        set ok [string match "PASS *" $target]; append why ": [string range $target 0 90]"
    } elseif {![string match "FAIL *" $target]} {
        set ok 0; append why ": the damaged copy PASSes: [string range $target 0 110]"
    } else {
        # the FAIL names the damaged item only, with values the offset apart
        set ok 1; append why ": [string range $target 0 110]"
        foreach vt_p [split [regsub {^FAIL \S+: } $target ""] ";"] {
            if {[string first $name $vt_p] < 0} { set ok 0; append why "; also names: [string trim $vt_p]" }
        }
        if {[lindex $item 0] eq "check"} {
            set hit [regexp {model ([0-9.]+), Liberty ([0-9.]+)} $target - mv lv]
        } else {
            set hit [regexp {Liberty \S+ \(([0-9.]+), ([0-9.]+)\) not in the model.*model path \S+ \(([0-9.]+), ([0-9.]+)\)} $target - l0 l1 m0 m1]
            if {$hit} { set k [lindex $item 3]; set lv [set l$k]; set mv [set m$k] }
        }
        if {!$hit || abs(($mv - $lv) - $off) > 1e-9} { set ok 0; append why "; the FAIL does not show the values [format %.5f $off] apart" }
    }
    # the other models, and the damaged models' other lines, pass
    append why "; $vt_np lines of the run PASS"
    if {[llength $vt_bad]} { set ok 0; append why ", other lines FAIL: [join [lrange $vt_bad 0 4] {, }]" } else { append why ", no other FAIL" }
    if {$vt_np < 10} { set ok 0; append why " (too few: the run did not check the models)" }
    set dt [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]]
    puts "[expr {$ok ? "PASS" : "FAIL"}] limit_verilog_value_$variant ($why, $dt s)"
    lappend ::rows [list limit_verilog_value_$variant $cell vtiming_values [expr {$ok ? "caught" : "SURVIVED"}] $dt [string range $why 0 150]]
}
