# Damaged copies of the committed slow and fast Liberty that the internal
# power / pulse width / recovery re-simulation (tests/test_power.tcl, its
# own bench) must catch, each on its own FAIL line (sourced by
# checks/mutate.tcl; issue 19):
#   fast copy: hs33_nor2_1 Y <- A rise_power, every value doubled (the
#              issue's case)                        -> power_hs33_nor2_1_Y_A_*
#   slow copy: hs33_dff17 Q <- CLK rise_power and fall_power swapped (they
#              differ by 1.6 to 3 x)                -> power_hs33_dff17_Q_CLK_*
#              hs33_tgff24 min_pulse_width_high halved
#                                    -> power_hs33_tgff24_CLK_min_pulse_width_high_*
#              hs33_dff17 min_pulse_width_high: the smaller of its two cases
#              (Q rising, Q falling) written where the Liberty takes the
#              larger; the smaller found by the bench itself, the narrowest
#              passing pulse of a sweep in tenths of the Liberty's value
#                                    -> power_hs33_dff17_CLK_min_pulse_width_high_*
#              hs33_dfrbp_1 recovery_rising shifted by +0.1 ns
#                                    -> power_hs33_dfrbp_1_RESET_B_recovery_*
# and every other line of the same runs must pass (the undamaged entries of
# the damaged cells and an undamaged cell in each copy).
set d build/mutate/power; file delete -force $d; file mkdir $d/fast $d/slow
source tests/resim.tcl
source tests/power_bench.tcl
# position of the last of MARKS found in turn from cell CELL's opening
proc power_at {t cell marks} {
    set i [string first "cell ($cell)" $t]
    foreach m $marks {
        if {$i < 0} break
        set i [string first $m $t $i]
    }
    if {$i < 0} { error "mutate_power: $cell: no [join $marks { / }]" }
    return $i
}
# the span {a b} of the first "values ( ... )" from position I
proc power_values {t i} { set a [string first "values (" $t $i]; list $a [string first ");" $t $a] }
# S with every decimal number x replaced by [apply F x] (%.5f)
proc power_nums {s f} {
    set out ""; set p 0
    foreach m [regexp -all -inline -indices -- {-?[0-9]+\.[0-9]+} $s] {
        lassign $m a b
        append out [string range $s $p [expr {$a - 1}]] [format %.5f [apply $f [string range $s $a $b]]]
        set p [expr {$b + 1}]
    }
    return "$out[string range $s $p end]"
}
proc power_edit {t i f} {
    lassign [power_values $t $i] a b
    string replace $t $a $b [power_nums [string range $t $a $b] $f]
}
proc power_attr {t cell attr f} {
    set i [power_at $t $cell [list "$attr :"]]
    set e [string first ";" $t $i]
    string replace $t $i $e [power_nums [string range $t $i $e] $f]
}
# The narrowest CLK high pulse of CELL in LIB that passes, per case (Q
# rising, falling), in tenths of the Liberty's width -> {width case}, the
# smaller case's
proc power_narrow {lib cell} {
    resim::setup mutate_power_narrow
    set ci [resim::corner $lib]; set r [pw::roles $lib $cell]
    set v [hatsel::lib::attr [dict get [resim::pins $lib $cell] [dict get $r ck]] min_pulse_width_high]
    set ks [dict create]
    foreach c {1 0} {
        dict set ks $c [list [pw::i_pulse $cell $ci $r high $c "" $pw::pw_load]]
        foreach f {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1} { dict lappend ks $c [list $f [pw::i_pulse $cell $ci $r high $c [expr {$v * $f * 1e-9}] $pw::pw_load]] }
    }
    set fs {}
    foreach x [pw::decks $cell $ci narrow] { resim::spit [file join $resim::work [lindex $x 0].sp] [lindex $x 1]; lappend fs [file join $resim::work [lindex $x 0].sp] }
    set logs [resim::run $fs]
    set v2 [resim::values [join [dict values $logs] \n]]
    set best ""
    dict for {c l} $ks {
        set kn [lindex $l 0]
        if {![dict exists $v2 dl_$kn]} { error "mutate_power: $cell: no nominal capture" }
        foreach x [lrange $l 1 end] {
            lassign $x f k
            if {[lindex [pw::passes $v2 $k [expr {$c ? "rise" : "fall"}] [dict get $ci vdd] [dict get $v2 dl_$kn]] 0]} {
                if {$best eq "" || $f < [lindex $best 0]} { set best [list $f [expr {$c ? "Q rising" : "Q falling"}]] }
                break
            }
        }
    }
    if {$best eq ""} { error "mutate_power: $cell: no passing pulse up to 1.1 x the Liberty's" }
    return [list [expr {[lindex $best 0] * $v}] [lindex $best 1] $v]
}
proc power_run {dir corner cells} {
    set ::env(HATSEL_LIB_DIR) $dir; set ::env(CORNERS) $corner; set ::env(RESIM_CELLS) $cells
    set out [sh "tclsh tests/test_power.tcl"]
    unset ::env(HATSEL_LIB_DIR) ::env(CORNERS) ::env(RESIM_CELLS)
    return $out
}
# Each expected FAIL (damage cell re) caught, and no other FAIL in the
# run on COPY
proc power_record {copy out tm expect} {
    set all {}
    foreach {damage cell re} $expect {
        set hit [lindex [regexp -inline -line "^FAIL ${re}.*\$" $out] 0]
        record $damage $cell resimulation_power $tm [list [expr {$hit ne ""}] [string range $hit 0 110]]
        lappend all $re
    }
    set others [regexp -all -inline -line "^FAIL (?!(?:[join $all |]))\\S+" $out]
    record power_${copy}_others_pass - resimulation_power $tm [list [expr {![llength $others] && [regexp -line {^PASS power_} $out]}] \
        "[regexp -all -line {^PASS} $out] PASS; other FAILs: [string range [join $others {, }] 0 80]"]
}

# the fast copy: the issue's doubled rise_power
set tm [clock milliseconds]
set t [hatsel::spice::slurp lib/hs33_ff_3p60V_m40C.lib]
set t [power_edit $t [power_at $t hs33_nor2_1 {"pin (Y)" "internal_power ()" {related_pin : "A";} "rise_power ("}] {x {expr {$x * 2}}}]
hatsel::spice::write_file $d/fast/hs33_ff_3p60V_m40C.lib $t
power_record fast [power_run $d/fast ff_3p60V_m40C {hs33_nor2_1 hs33_inv_1}] $tm {
    power_doubled hs33_nor2_1 power_hs33_nor2_1_Y_A_
}

# the slow copy
set tm [clock milliseconds]
set t [hatsel::spice::slurp lib/hs33_ss_3p00V_125C.lib]
# dff17 Q <- CLK: rise_power and fall_power exchanged
set i [power_at $t hs33_dff17 {"pin (Q)" "internal_power ()" "rise_power ("}]
lassign [power_values $t $i] ra rb
lassign [power_values $t [string first "fall_power (" $t $rb]] fa fb
set t "[string range $t 0 [expr {$ra - 1}]][string range $t $fa $fb][string range $t [expr {$rb + 1}] [expr {$fa - 1}]][string range $t $ra $rb][string range $t [expr {$fb + 1}] end]"
set t [power_attr $t hs33_tgff24 min_pulse_width_high {x {expr {$x / 2.0}}}]
lassign [power_narrow [file normalize lib/hs33_ss_3p00V_125C.lib] hs33_dff17] narrow case wide
set t [power_attr $t hs33_dff17 min_pulse_width_high [list x [list expr $narrow]]]
set t [power_edit $t [power_at $t hs33_dfrbp_1 {"pin (RESET_B)" "timing_type : recovery_rising;"}] {x {expr {$x + 0.1}}}]
hatsel::spice::write_file $d/slow/hs33_ss_3p00V_125C.lib $t
power_record slow [power_run $d/slow ss_3p00V_125C {hs33_dff17 hs33_tgff24 hs33_dfrbp_1 hs33_nand2_1}] $tm [list \
    power_rise_fall_swapped hs33_dff17 power_hs33_dff17_Q_CLK_ \
    pulse_width_halved hs33_tgff24 power_hs33_tgff24_CLK_min_pulse_width_high_ \
    pulse_width_smaller_case hs33_dff17 power_hs33_dff17_CLK_min_pulse_width_high_ \
    recovery_shifted hs33_dfrbp_1 power_hs33_dfrbp_1_RESET_B_recovery_]
puts "# mutate_power: hs33_dff17 min_pulse_width_high [format %.5f $wide] ns written as [format %.5f $narrow] ns ($case, the narrowest passing pulse of the bench's sweep)"
