# Damaged copies of hs33_lrff19, hs33_tcff21, hs33_dfrbp_1 (issue 12; sourced
# by checks/mutate.tcl): each made in a layout copy by the generator plus a
# Magic edit, then caught by LVS and by a flop bench on the copy's own
# extraction (tt). hs33_dfrbp_1's benches run with RESET_B tied high.
proc newflops_catches {dir cell check} {
    set net $dir/ext/$cell.spice
    if {$cell eq "hs33_dfrbp_1"} {
        set tied $dir/ext/${cell}_tied.spice
        sh "tclsh bench/flops/reset.tcl tie $net $cell $tied"
        set net $tied
    }
    set out [sh "tclsh bench/flops/run.tcl $cell $net tt $check"]
    set l [lindex [regexp -inline -line "^(PASS|FAIL) ${cell}_$check.*\$" $out] 0]
    if {$l eq ""} { return [list 0 "no verdict: [string range $out 0 110]"] }
    return [list [string match FAIL* $l] [string range $l 0 110]]
}
proc newflops_guard {damage cell cmd mutation checks} {
    set d build/mutate/$damage
    set t [clock milliseconds]; magic_copy $d $cmd $cell $mutation
    record $damage $cell lvs $t [lvs_catches $d $cell]
    foreach c $checks {
        set t [clock milliseconds]; record $damage $cell $c $t [newflops_catches $d $cell $c]
    }
}
# the only contact of a p column (virtual-VDD node e: column C of the cell)
# replaced by plain diffusion
proc newflops_nocontact {col} {
    return [string map [list COL $col] {
        set xc [hatsel::draw::cx COL]; set h [expr {[hatsel::rules::get cnt_w] / 2.0}]
        foreach y [hatsel::tpl::contacts p drn] {
            hatsel::draw::erase_rect hvpdc [expr {$xc - $h}] [lindex $y 0] [expr {$xc + $h}] [lindex $y 1]
            hatsel::draw::rect hvpdiff [expr {$xc - $h}] [lindex $y 0] [expr {$xc + $h}] [lindex $y 1]
            hatsel::draw::rect metal1 [expr {$xc - $h}] [lindex $y 0] [expr {$xc + $h}] [lindex $y 1]
        }
    }]
}
# the Via1 of a gate pad (gate J, level lo|hi) removed: the cut erased
# (Magic's via type holds both metals), then both metals painted back, so
# only the pad and its gate come loose
proc newflops_novia {j level} {
    return [string map [list J $j LEV $level] {
        set x [hatsel::draw::gx J]; set y [hatsel::tpl::val [expr {"LEV" eq "hi" ? "y_in_hi" : "y_in"}]]
        set c [expr {[hatsel::rules::get v1_cut] / 2.0}]
        hatsel::draw::erase_rect v1 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        foreach layer {metal1 metal2} {
            hatsel::draw::rect $layer [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
        }
    }]
}

# hs33_lrff19: e's contact at C8 (PM2's source, PM4's drain); D and CLK
# exchanged; the QB poly bar to NM3's gate (over C1) cut (the loose gate has
# no DC path: the float bench's +-1 uA cannot be solved there, so the
# transparency bench is the one that must catch it)
newflops_guard lrff19_vvdd_contact_removed hs33_lrff19 "cell lrff19" [newflops_nocontact 8] {float}
newflops_guard lrff19_d_clk_swapped hs33_lrff19 "cell lrff19" $swap {function}
newflops_guard lrff19_crosscoupling_cut hs33_lrff19 "cell lrff19" {
    set x [hatsel::draw::cx 1]; set y [hatsel::tpl::val y_in]; set w [hatsel::rules::get gat_s]
    hatsel::draw::erase_rect poly [expr {$x - $w / 2.0}] [expr {$y - $w}] [expr {$x + $w / 2.0}] [expr {$y + $w}]
} {transp}

# hs33_tcff21: e's contact at C11 (PM2's source, PM7's drain); D and CLK
# exchanged; QB's Via1 to the gate of NM3/PM3 (gate 8, upper pad) removed
newflops_guard tcff21_vvdd_contact_removed hs33_tcff21 "cell tcff21" [newflops_nocontact 11] {float}
newflops_guard tcff21_d_clk_swapped hs33_tcff21 "cell tcff21" $swap {function}
newflops_guard tcff21_crosscoupling_cut hs33_tcff21 "cell tcff21" [newflops_novia 8 hi] {transp float}

# hs33_dfrbp_1 (no virtual-VDD node): D and CLK exchanged; s1's Via1 to
# the slave NAND's gate (gate 16) removed, which opens the slave loop
newflops_guard dfrbp_d_clk_swapped hs33_dfrbp_1 "cell dfrbp" $swap {function}
newflops_guard dfrbp_crosscoupling_cut hs33_dfrbp_1 "cell dfrbp" [newflops_novia 16 lo] {function transp}
