# Damaged copies of hs33_dff17 (sourced by checks/mutate.tcl): each made in
# the layout copy by the generator plus a Magic edit, then caught by LVS
# and by the flop benches on the copy's own extraction (tt).
# Caught only by a FAIL the bench reached by simulating (function: samples
# wrong; float: a node named in a state; transp: the bench's own verdict),
# never by a bench error ("error: ...", ngspice that did not finish, no
# netlist) or a missing verdict line.
proc flops_catches {dir check} {
    set net $dir/ext/hs33_dff17.spice
    if {![file exists $net]} { return [list 0 "NOT RUN: no extraction $net"] }
    set out [sh "tclsh bench/flops/run.tcl hs33_dff17 $net tt $check"]
    set l [lindex [regexp -inline -line "^(PASS|FAIL) hs33_dff17_$check.*\$" $out] 0]
    set real [expr {[string match FAIL* $l] && ![regexp {error:|did not finish|no result} $l]}]
    switch -- $check {
        function { set real [expr {$real && [string match "*samples wrong*" $l]}] }
        float    { set real [expr {$real && [string match "*CLK=*" $l]}] }
    }
    if {$l eq ""} { set l "NOT RUN: no verdict line: [string range [string trim $out] 0 100]" }
    return [list $real [string range $l 0 110]]
}
# swap two labels in the cell being edited (Magic): findlabel puts the box
# on the label, which select area then picks up
set swap {
    foreach {a b} {D __tmp CLK D __tmp CLK} { findlabel $a; select area label; setlabel text $b; select clear }
}
# D and CLK exchanged
set d build/mutate/dff17_swap
set t [clock milliseconds]; magic_copy $d "cell dff17" hs33_dff17 $swap
record dff17_d_clk_swapped hs33_dff17 lvs $t [lvs_catches $d hs33_dff17]
set t [clock milliseconds]; record dff17_d_clk_swapped hs33_dff17 function $t [flops_catches $d function]

# the virtual-VDD node e losing the contact of its pull-up PM4 (column C10,
# the one contact of PM4's narrow slice): e keeps only PX and NE
set mut {
    set xc [hatsel::draw::cx 10]; set h [expr {[hatsel::rules::get cnt_w] / 2.0}]
    lassign [dict get $::hatsel::draw::geo slice,10,p] s0 s1
    set yc [expr {($s0 + $s1) / 2.0}]
    hatsel::draw::erase_rect hvpdc [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    hatsel::draw::rect hvpdiff [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
    hatsel::draw::rect metal1 [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}
set d build/mutate/dff17_contact
set t [clock milliseconds]; magic_copy $d "cell dff17" hs33_dff17 $mut
record dff17_vvdd_contact_removed hs33_dff17 lvs $t [lvs_catches $d hs33_dff17]
set t [clock milliseconds]; record dff17_vvdd_contact_removed hs33_dff17 floating_node $t [flops_catches $d float]

# the slave cross-coupling cut: QS's lower-level wire from its drain strip
# (C9) to the gates of NM2/PM8 (g7, and through Metal3 PM2's g4) broken
# over column C8
set mut {
    set x [hatsel::draw::cx 8]; set y [hatsel::tpl::val y_in]; set w [hatsel::rules::get m1_s]
    hatsel::draw::erase_rect metal1 [expr {$x - $w / 2.0}] [expr {$y - $w}] [expr {$x + $w / 2.0}] [expr {$y + $w}]
}
set d build/mutate/dff17_cut
set t [clock milliseconds]; magic_copy $d "cell dff17" hs33_dff17 $mut
record dff17_crosscoupling_cut hs33_dff17 lvs $t [lvs_catches $d hs33_dff17]
set t [clock milliseconds]; record dff17_crosscoupling_cut hs33_dff17 transparency $t [flops_catches $d transp]
set t [clock milliseconds]; record dff17_crosscoupling_cut hs33_dff17 floating_node $t [flops_catches $d float]
