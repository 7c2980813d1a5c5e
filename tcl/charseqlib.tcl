# HATSEL characterization of flip-flops, part 3: the jobs of one flop, their
# reduction into tables, the Liberty groups and single points for tests.
# Sourced by tcl/char.tcl (see charseq.tcl).

namespace eval hatsel::char {
    # ---- jobs -----------------------------------------------------------------
    # Constraint jobs: per KIND and CLK slew j one deck (MAKER info cinfo net
    # kind points) over the constrained pin's slews; meta {TAG kind j}
    # One deck per constraint kind and CLK slew (column), or with WHOLE one
    # deck per kind holding its 16 points column by column (each point's
    # search starts from the plane through its three earlier neighbours).
    proc seq_con_jobs {info cinfo net kinds maker tag {whole 0}} {
        use seq_cslews
        set jobs {}
        foreach kind $kinds {
            set pts {}
            set j 0
            foreach cs $seq_cslews {
                set i 0
                foreach dsl $seq_cslews { lappend pts [list ${i}_$j $dsl $cs]; incr i }
                if {!$whole} {
                    lappend jobs [list [dict get $info name]_${kind}_$j.sp [$maker $info $cinfo $net $kind $pts] [list $tag $kind $j]]
                    set pts {}
                }
                incr j
            }
            if {$whole} { lappend jobs [list [dict get $info name]_$kind.sp [$maker $info $cinfo $net $kind $pts] [list $tag $kind all]] }
        }
        return $jobs
    }
    # The bracket RG of each point tag of a deck of column J (or all)
    proc seq_con_ranges {j rg} {
        use seq_cslews
        set n [llength $seq_cslews]
        set ranges [dict create]
        foreach jj [expr {$j eq "all" ? [lsearch -all $seq_cslews *] : [list $j]}] {
            for {set i 0} {$i < $n} {incr i} { dict set ranges ${i}_$jj $rg }
        }
        return $ranges
    }
    # Jobs of one flop task T: list of {deck-name deck-text meta}.
    proc seq_jobs {info cinfo net {wf 1.0} {rows ""}} {
        use slews loads seq_cslews
        set cell [dict get $info name]
        set ds [dict get $info dscale]
        set jobs [seq_con_jobs $info $cinfo $net {setup_rise setup_fall hold_rise hold_fall} seq_deck_con con 1]
        set i 0
        foreach s [seq_cq_slews $info] {
            set pts {}
            set j 0
            foreach l $loads { lappend pts [list ${i}_$j $s [expr {$l * $ds}]]; incr j }
            lappend jobs [list ${cell}_cq$i.sp [seq_deck_cq $info $cinfo $net $pts $wf] [list cq $i]]
            incr i
        }
        lappend jobs [list ${cell}_pins.sp [seq_deck_pins $info $cinfo $net] [list pins]]
        lappend jobs [list ${cell}_misc.sp [seq_deck_misc $info $cinfo $net] [list misc]]
        # a clear and Q_N: the reset benches (charreset.tcl)
        # (its recovery/removal decks, the longest, first)
        if {[dict exists $info seq clear]} { set jobs [concat [rst_jobs $info $cinfo $net] $jobs] }
        return $jobs
    }

    # Parse one job's log into the task's raw results (dict R).
    proc seq_collect {R meta log V what} {
        use seq_cslews seq_setup_range seq_tmax seq_hold_range seq_mpw_range
        switch -- [lindex $meta 0] {
            con {
                lassign $meta - kind j
                set rg [expr {[string match setup* $kind] ? $seq_setup_range : $seq_hold_range}]
                dict for {tag v} [seq_parse_bisect $log "$what $kind" [seq_con_ranges $j $rg]] { dict set R con,$kind,$tag $v }
            }
            cq {
                dict for {tag v} [seq_parse_cq $log "$what cq"] { dict set R cqraw,$tag $v }
            }
            pins { dict set R pins [seq_parse_pins $log $V "$what pins"] }
            rst { return [rst_collect $R $meta $log $V $what] }
            misc {
                dict set R leak [seq_parse_leak $log $V "$what misc"]
                set ranges [dict create]
                foreach k {high low} { foreach v {1 0} { dict set ranges pw_${k}_$v $seq_mpw_range } }
                # a width at the bracket's low end is a pass at any width:
                # allowed here (lower bracket 0)
                foreach l [::hatsel::spice::lines $log B "$what misc"] {
                    lassign $l tag nom val nomok
                    if {![string is double -strict $nomok] || $nomok != 1} { fail "$what $tag: no clean capture in the nominal run" }
                    set v [expr {[num $val "$what $tag"] * 1e9}]
                    if {$v > [lindex $seq_mpw_range 1] - 0.01} { fail "$what $tag: pulse width at the bracket end" }
                    dict set R $tag $v
                }
            }
        }
        return $R
    }

    # Reduce raw results of a flop task into tables (dict), after all jobs.
    # Returns {red unsettled-tags}.
    proc seq_reduce {R info V} {
        use slews loads cap_point seq_cslews seq_tlow
        set ds [dict get $info dscale]
        set pins [dict get $R pins]
        set red [dict create]
        # CLK pin: energy per edge (mean of both states), capacitance
        set i 0
        foreach s $slews {
            lassign [dict get $pins c$i] f0 r0 f1 r1
            # a clock gate's CLK pin: only the state GATE = 0 (GCLK still)
            if {[dict get $info kind] eq "icg"} { set r1 $r0; set f1 $f0 }
            set er [expr {([lindex $r0 0] + [lindex $r1 0]) / 2.0}]
            set ef [expr {([lindex $f0 0] + [lindex $f1 0]) / 2.0}]
            dict set red clk,$i [dict create rise $er fall $ef \
                cin_rise [expr {([lindex $r0 1] + [lindex $r1 1]) / 2.0}] \
                cin_fall [expr {([lindex $f0 1] + [lindex $f1 1]) / 2.0}]]
            # D pin: mean of the two stored states (Q=0, Q=1), like CLK
            lassign [dict get $pins d$i] dr0 df0 df1 dr1
            dict set red d,$i [dict create rise [expr {([lindex $dr0 0] + [lindex $dr1 0]) / 2.0}] \
                fall [expr {([lindex $df0 0] + [lindex $df1 0]) / 2.0}] \
                cin_rise [expr {([lindex $dr0 1] + [lindex $dr1 1]) / 2.0}] \
                cin_fall [expr {([lindex $df0 1] + [lindex $df1 1]) / 2.0}]]
            # the range of the pins' charge: every state at every slew
            foreach {k ws} [list clk [list $r0 $f0 $r1 $f1] d [list $dr0 $df0 $dr1 $df1]] {
                lassign $ws a b c e
                dict set red $k,$i states [dict create rise [list [lindex $a 1] [lindex $c 1]] fall [list [lindex $b 1] [lindex $e 1]]]
            }
            incr i
        }
        # clock-to-Q: energy less the clock pin's own rise energy
        set unsettled {}
        set i 0
        foreach s [seq_cq_slews $info] {
            set j 0
            foreach l $loads {
                set load [expr {$l * $ds}]
                set p [seq_reduce_cq [dict get $R cqraw,${i}_$j] $V $load]
                if {![dict get $p settled]} { lappend unsettled ${i}_$j; incr j; continue }
                foreach e {rise fall} {
                    dict set p $e energy [expr {[dict get $p $e etot] - [dict get $red clk,$i rise]}]
                }
                dict set red pt,${i}_$j $p
                incr j
            }
            incr i
        }
        # constraints (ns), and the check that every setup fits the low
        # phase of the table benches
        foreach kind {setup_rise setup_fall hold_rise hold_fall} {
            for {set i 0} {$i < [llength $seq_cslews]} {incr i} {
                for {set j 0} {$j < [llength $seq_cslews]} {incr j} {
                    lassign [dict get $R con,$kind,${i}_$j] nom v
                    dict set red con,$kind,${i}_$j $v
                    if {[string match setup* $kind] && $v > $seq_tlow - 1.0} {
                        fail "[dict get $info name]: setup [format %.3f $v] ns exceeds the bench low phase ($seq_tlow ns) less 1 ns"
                    }
                }
            }
        }
        # every leakage state must still hold its Q at the reading
        seq_check_leak $info [dict get $R leak] $V
        dict set red leak [dict get $R leak]
        foreach k [seq_mpw_kinds $info] {
            dict set red mpw_$k [expr {max([dict get $R pw_${k}_1], [dict get $R pw_${k}_0])}]
        }
        if {[dict exists $info seq clear]} { set red [rst_reduce $R $info $V $red] }
        return [list $red $unsettled]
    }

    # Task T's result dict RES (seqraw filled) -> reduced tables. Clock-to-Q
    # points that did not settle are re-run with a 4x, then 16x window.
    proc seq_finish {t res njobs} {
        use slews loads
        set info [dict get $res info]
        set cinfo [dict get $res cinfo]
        set V [dict get $cinfo vdd]
        set R [dict get $res seqraw]
        set ds [dict get $info dscale]
        set cell [dict get $info name]
        set dir [rundir [dict get $res corner]]
        foreach wf {4.0 16.0 0} {
            lassign [seq_reduce $R $info $V] red uns
            if {![llength $uns]} { return $red }
            if {$wf == 0} { fail "$t: Q does not settle at clock-to-Q points $uns" }
            set pts {}
            foreach tag $uns {
                lassign [split $tag _] i j
                lappend pts [list $tag [lindex $slews $i] [expr {[lindex $loads $j] * $ds}]]
            }
            set deck ${cell}_cq_w[expr {int($wf)}].sp
            set log [run_one $dir $deck [seq_deck_cq $info $cinfo [dict get $res net] $pts $wf]]
            dict for {tag v} [seq_parse_cq $log "$t cq"] { dict set R cqraw,$tag $v }
        }
    }

    # ---- Liberty text ---------------------------------------------------------
    proc seq_table2 {name tmpl idx1 idx2 rows ind fmtp {fmt1 f5} {fmt2 f5}} {
        set s "$ind$name ($tmpl) \{\n"
        append s "$ind  index_1 ([qlist $idx1 $fmt1]);\n$ind  index_2 ([qlist $idx2 $fmt2]);\n"
        append s "$ind  values ( \\\n"
        append s "[join [lmap r $rows {format "%s    %s" $ind [qlist $r $fmtp]}] ", \\\n"] \\\n$ind  );\n$ind\}\n"
        return $s
    }
    proc seq_table1 {name tmpl idx vals ind} {
        set s "$ind$name ($tmpl) \{\n$ind  index_1 ([qlist $idx f5]);\n"
        append s "$ind  values ([qlist $vals f5]);\n$ind\}\n"
        return $s
    }

    # Extra templates of the library header.
    proc seq_templates {} {
        use slews seq_cslews
        set n [llength $seq_cslews]
        set s "  lu_table_template (constraint_${n}x$n) \{\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n"
        append s "    index_1 ([qlist $seq_cslews f5]);\n    index_2 ([qlist $seq_cslews f5]);\n  \}\n"
        append s "  power_lut_template (power_in_[llength $slews]) \{\n    variable_1 : input_transition_time;\n"
        append s "    index_1 ([qlist $slews f5]);\n  \}\n"
        return $s
    }

    proc seq_cell_text {res info cell ds} {
        use slews loads cap_point seq_cslews
        set red [dict get $res seqred]
        lassign [seq_pins $info] ck dp qp
        set n [llength $slews]x[llength $loads]
        set nc [llength $seq_cslews]
        set np [llength $slews]
        set s "  cell ($cell) \{\n"
        append s "    area : [f6 [dict get $info area]];\n"
        append s [leak_text [lmap x [dict get $red leak] {lindex $x 0}] [list $ck $dp $qp]]
        append s [pg_text]
        append s "    ff (IQ, IQN) \{\n      next_state : \"$dp\";\n      clocked_on : \"$ck\";\n    \}\n"
        set ci [lindex $cap_point 0]
        foreach p [dict get $info inputs] {
            set key [expr {$p eq $ck ? "clk" : "d"}]
            set c [dict get $red $key,$ci]
            append s "    pin ($p) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
            if {$p eq $ck} { append s "      clock : true;\n" }
            append s "      capacitance : [f6 [expr {([dict get $c cin_rise] + [dict get $c cin_fall]) / 2.0}]];\n"
            append s "      rise_capacitance : [f6 [dict get $c cin_rise]];\n      fall_capacitance : [f6 [dict get $c cin_fall]];\n"
            # the charge a pin draws depends on the stored state and may
            # depend on the driver's slew (dff17's D: the pass PM6 fights
            # keeper NM0 until x3 flips, longer on a slower edge): the range
            # over both states at every table slew, so that STA's max
            # analysis loads the driver with the largest
            foreach e {rise fall} {
                set cs [concat {*}[lmap i [lsearch -all $slews *] {dict get $red $key,$i states $e}]]
                append s "      ${e}_capacitance_range ([f6 [tcl::mathfunc::min {*}$cs]], [f6 [tcl::mathfunc::max {*}$cs]]);\n"
            }
            append s "      max_transition : [f5 [lindex $slews end]];\n"
            if {$p eq $ck} {
                append s "      min_pulse_width_high : [f5 [dict get $red mpw_high]];\n"
                append s "      min_pulse_width_low : [f5 [dict get $red mpw_low]];\n"
            }
            if {$p eq $dp} {
                foreach ty {setup hold} {
                    append s "      timing () \{\n        related_pin : \"$ck\";\n        timing_type : ${ty}_rising;\n"
                    foreach e {rise fall} {
                        set rows {}
                        for {set i 0} {$i < $nc} {incr i} {
                            set r {}
                            for {set j 0} {$j < $nc} {incr j} { lappend r [dict get $red con,${ty}_$e,${i}_$j] }
                            lappend rows $r
                        }
                        append s [seq_table2 ${e}_constraint constraint_${nc}x$nc $seq_cslews $seq_cslews $rows "        " f5]
                    }
                    append s "      \}\n"
                }
            }
            append s "      internal_power () \{\n"
            foreach e {rise fall} {
                set v {}
                for {set i 0} {$i < $np} {incr i} { lappend v [dict get $red $key,$i $e] }
                append s [seq_table1 ${e}_power power_in_$np $slews $v "        "]
            }
            append s "      \}\n    \}\n"
        }
        # Q
        set ls [lmap l $loads {expr {$l * $ds}}]
        append s "    pin ($qp) \{\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        append s "      function : \"IQ\";\n      max_capacitance : [f6 [lindex $ls end]];\n"
        append s "      timing () \{\n        related_pin : \"$ck\";\n        timing_sense : non_unate;\n        timing_type : rising_edge;\n"
        foreach {nm edge field} {cell_rise rise delay rise_transition rise tran cell_fall fall delay fall_transition fall tran} {
            append s [seq_table2 $nm delay_$n $slews $ls [seq_rows $red $edge $field] "        " f5 f5 f6]
        }
        append s "      \}\n      internal_power () \{\n        related_pin : \"$ck\";\n"
        foreach {nm edge} {rise_power rise fall_power fall} {
            append s [seq_table2 $nm power_$n $slews $ls [seq_rows $red $edge energy] "        " f5 f5 f6]
        }
        append s "      \}\n    \}\n  \}\n"
        return $s
    }

    proc seq_rows {red edge field} {
        use slews loads
        set rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set r {}
            for {set j 0} {$j < [llength $loads]} {incr j} { lappend r [dict get $red pt,${i}_$j $edge $field] }
            lappend rows $r
        }
        return $rows
    }

    # ---- one point of a logic arc (tests) -----------------------------------------
    # ARGS: ?-netlist S? -> {info cinfo net dir} of CELL at CORNER
    proc point_setup {cell corner argl} {
        set opts [dict merge [dict create -netlist [netlist_source]] $argl]
        set corner [corner_name $corner]
        return [list [cell_info $cell] [corner $corner] [netlist $cell [dict get $opts -netlist]] [rundir $corner]]
    }
    # Write deck TEXT as DIR/DECK, run it alone; -> its log (run_jobs
    # reruns a deck ngspice gave up on with a tighter chgtol)
    proc run_one {dir deck text} {
        write_file [file join $dir $deck] $text
        return [lindex [run_jobs [list [list $dir $deck]] 1] 0]
    }

    # Simulates CELL's arc AI at one slew (ns) / load (pF); returns the
    # reduced dict (rise/fall delay, tran, energy).
    proc simulate_point {cell corner ai slew load args} {
        lassign [point_setup $cell $corner $args] info cinfo net dir
        set arc [lindex [dict get $info arcs] $ai]
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        foreach wf {1.0 4.0 16.0} {
            set log [run_one $dir ${cell}_point.sp [deck_arc $info $cinfo $net $arc [list [list p $slew $load]] $wf]]
            set raw [parse_arc $log [dict get $cinfo vdd] "$cell point"]
            set p [reduce_point [dict get $raw p] [dict get $cinfo vdd] $load $pos]
            if {[dict get $p settled]} { return $p }
        }
        fail "$cell: output does not settle at slew $slew ns, load $load pF"
    }

    # ---- single points (tests, report) ----------------------------------------
    # Clock-to-Q at CLK slew SLEW (ns) and load LOAD (pF): dict rise/fall
    # {delay tran etot}.
    proc seq_simulate_cq {cell corner slew load args} {
        lassign [point_setup $cell $corner $args] info cinfo net dir
        foreach wf {1.0 4.0 16.0} {
            set log [run_one $dir ${cell}_cqpoint.sp [seq_deck_cq $info $cinfo $net [list [list p $slew $load]] $wf]]
            set p [seq_reduce_cq [dict get [seq_parse_cq $log "$cell cq point"] p] [dict get $cinfo vdd] $load]
            if {[dict get $p settled]} { return $p }
        }
        fail "$cell: Q does not settle at slew $slew ns, load $load pF"
    }

    # Constraint KIND (setup_rise ...) at D slew DSL and CLK slew CSL (ns):
    # {nominal_clock_to_Q_ns value_ns}
    proc seq_simulate_con {cell corner kind dsl csl args} {
        use seq_setup_range seq_tmax seq_hold_range
        lassign [point_setup $cell $corner $args] info cinfo net dir
        set log [run_one $dir ${cell}_conpoint.sp [seq_deck_con $info $cinfo $net $kind [list [list p $dsl $csl]]]]
        set rg [expr {[string match setup* $kind] ? $seq_setup_range : $seq_hold_range}]
        return [dict get [seq_parse_bisect $log "$cell $kind point" [dict create p $rg]] p]
    }
}
