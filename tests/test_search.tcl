# The flop constraint search (tcl/charseqcon.tcl seq_bisect): a point whose
# search starts from a prediction must land on the same grid point as a
# plain bisection of the full bracket (the same deck with seq_gallop 0: the
# same nominal runs, shared along a CLK slew), with a good prediction (the
# plane of its neighbours, as make lib runs it) and with a bad one (forced to
# the bracket's low end). A damaged search (the result taken from the failing
# end of the final bracket) must give different values. hs33_dff17 at
# tt, setup_rise, points 0_0 1_0 0_1 1_1 (D and CLK slews 0.02 / 0.15 ns).
#   tclsh tests/test_search.tcl            (prints PASS/FAIL lines)
source [file join [file dirname [file normalize [info script]]] char_head.tcl]

namespace eval hatsel::char {
    set cell hs33_dff17
    set kind setup_rise
    set info [cell_info $cell]
    set cinfo [corner tt_3p30V_25C]
    set net [netlist $cell auto]
    set dir [rundir tt_3p30V_25C]
    use seq_setup_range seq_gallop
    set pts {{0_0 0.02 0.02} {1_0 0.15 0.02} {0_1 0.02 0.15} {1_1 0.15 0.15}}
    set chained [seq_deck_con $info $cinfo $net $kind $pts]
    # the reference: every point a plain bisection
    set g $seq_gallop
    set seq_gallop 0
    set plain [seq_deck_con $info $cinfo $net $kind $pts]
    set seq_gallop $g
    set decks [list [list search_chained.sp $chained] [list search_plain.sp $plain]]
    # a bad prediction: the probe starts at grid point 1 (the bracket's low end)
    set bad [string map {"let kp = floor((" "let kp = 1 + 0 * floor(("} $chained]
    lappend decks [list search_badpred.sp $bad]
    # damaged: the result read from the failing end of the bracket
    lappend decks [list search_damaged.sp [string map {"+ \$khi * " "+ \$klo * "} $chained]]
    set jobs {}
    foreach d $decks { write_file [file join $dir [lindex $d 0]] [lindex $d 1]; lappend jobs [list $dir [lindex $d 0]] }
    set logs [run_jobs $jobs [::hatsel::spice::jobs]]
    set r [dict create]
    foreach d $decks log $logs {
        set name [lindex $d 0]
        if {[catch {seq_parse_bisect $log "$cell $kind $name" [seq_con_ranges all $seq_setup_range]} v]} {
            # a damaged search may also run off the bracket: that is a catch too
            dict set r $name [dict create error $v]
        } else { dict set r $name $v }
    }
    set alone [dict create]
    foreach p $pts {
        set t [lindex $p 0]
        dict set alone $t [lindex [dict get $r search_plain.sp $t] 1]
    }
    foreach {deck label} {search_chained.sp chained search_badpred.sp badpred} {
        set diff {}
        dict for {t v} $alone {
            set c [expr {[dict exists $r $deck $t] ? [lindex [dict get $r $deck $t] 1] : "none"}]
            if {$c ne $v} { lappend diff "$t: $c vs $v ns" }
        }
        if {[llength $diff]} { ::fail search_$label "not the plain bisection's grid point: $diff" } else {
            ::pass search_$label "[join [lmap {t v} $alone {format "%s %.5f" $t $v}] {, }] ns, as the plain bisection"
        }
    }
    set dm [dict get $r search_damaged.sp]
    set same [expr {![dict exists $dm error]}]
    if {$same} { dict for {t v} $alone { if {[lindex [dict get $dm $t] 1] ne $v} { set same 0 } } }
    if {$same} { ::fail search_guard "the damaged search gave the same values" } else {
        ::pass search_guard "the damaged search differs: [expr {[dict exists $dm error] ? [string range [dict get $dm error] 0 120] : [join [lmap {t v} $dm {format "%s %.5f" $t [lindex $v 1]}] {, }]}]"
    }
}
exit [expr {$nfail ? 1 : 0}]
