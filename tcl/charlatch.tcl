# HATSEL characterization of the latch family and the antenna diode: the
# positive latch (registry model {kind latch enable GATE data D q Q}), the
# integrated clock gate ({kind icg clock CLK enable GATE gclk GCLK}) and
# hs33_antenna. Sourced by tcl/char.tcl. The benches are the flop benches
# (charseq*.tcl) and the combinational arc bench (charcomb.tcl), told the
# kind of cell; see docs/char.md "Latches, clock gate, antenna".
#   latch: GATE plays CLK (pulse, pins, GATE->Q rising_edge bench), D->Q is
#          the combinational arc bench with GATE = 1 (transparent); setup
#          and hold are taken at GATE falling (the constraint bench on the
#          inverted clock).
#   icg:   CLK->GCLK is the combinational arc bench with GATE = 1 (the latch
#          follows GATE while CLK = 0, so GCLK = CLK); setup/hold of GATE at
#          CLK rising in the flop constraint bench, GCLK as its output.

namespace eval hatsel::char {
    # -> {kind seq arcs outputs inputs functions} of a latch-family cell
    # from its registry MODEL and PINS
    proc latch_model {cell model pins} {
        if {![dict exists $model kind]} { fail "cell $cell: model lacks 'kind'" }
        switch -- [dict get $model kind] {
            latch { set keys {enable data q}; set fn IQ }
            icg { set keys {clock enable gclk}; set fn "CLK & IQ" }
            default { fail "cell $cell: model kind '[dict get $model kind]' is not latch or icg" }
        }
        foreach k $keys {
            if {![dict exists $model $k] || [dict get $model $k] ni $pins} { fail "cell $cell: model $k is not a pin" }
        }
        lassign [lmap k $keys {dict get $model $k}] ck dp qp
        if {[dict get $model kind] eq "icg"} { set fn "$ck & IQ" }
        set ins [lmap p $pins {expr {$p in [list VDD VSS $qp] ? [continue] : $p}}]
        # transparent arc: data (latch) or clock (icg) to the output with the
        # other input at 1
        set in [expr {[dict get $model kind] eq "latch" ? $dp : $ck}]
        set side [expr {$in eq $dp ? $ck : $dp}]
        set arc [dict create out $qp in $in sense positive_unate state [dict create $side 1] when ""]
        return [list [dict get $model kind] [dict create clocked_on $ck next_state $dp q $qp] \
            [list $arc] [list $qp] $ins [dict create $qp $fn]]
    }

    # Leakage states of the seq misc bench: {clk data state expected-output}.
    # Flop: all 8; latch: not GATE = 1 with D != Q (it follows D); clock
    # gate: the latch holds what GATE was at the last CLK edge (GCLK = CLK & IQ).
    proc seq_leak_states {info} {
        set out {}
        foreach st [states {c d q}] {
            lassign [dict values $st] c d q
            switch -- [dict get $info kind] {
                latch { if {$c && $d != $q} { continue } }
                icg { if {$d != $q} { continue }; set out [concat $out [list [list $c $d $q [expr {$c & $q}]]]]; continue }
            }
            lappend out [list $c $d $q $q]
        }
        return $out
    }
    # Liberty when-states of those (pins: clock, data, output; the clock
    # gate: CLK and GATE, its state following from them)
    proc seq_leak_when {info} {
        lassign [seq_pins $info] ck dp qp
        return [lmap s [seq_leak_states $info] {
            lassign $s c d q
            expr {[dict get $info kind] eq "icg" ? [dict create $ck $c $dp $d] : [dict create $dp $d $ck $c $qp $q]}
        }]
    }
    proc seq_check_leak {info leak V} {
        set sts [seq_leak_states $info]
        if {[llength $leak] != [llength $sts]} { fail "[dict get $info name]: [llength $leak] leakage states, not [llength $sts]" }
        foreach x $leak s $sts {
            lassign $s c d q e
            if {abs([lindex $x 1] - $e * $V) > 0.1 * $V} {
                fail "[dict get $info name]: leakage state (clock data state = $c $d $q) lost its output ([lindex $x 1] V)"
            }
        }
    }
    # pulse widths measured: flop high and low, latch high (GATE), none for
    # the clock gate
    proc seq_mpw_kinds {info} {
        return [dict get {seq {high low} latch high icg {}} [dict get $info kind]]
    }
    # slews of the clock-to-Q benches (the clock gate has none: CLK->GCLK
    # comes from the arc bench)
    proc seq_cq_slews {info} {
        use slews
        return [expr {[dict get $info kind] eq "icg" ? {} : $slews}]
    }

    # Reference and criterion of one constraint point (seq_con_point):
    # -> {tc-expression td quiet stop}. Flop: push-out of the clock-to-Q.
    # Latch setup: push-out of D->Q (reference the D edge, tc - x); latch
    # hold: Q stays at the value before the close (quiet). Clock gate: the
    # captured 1 is a GCLK rise (push-out), a captured 0 a GCLK held low
    # (quiet: no pulse above 10 % of VDD).
    proc seq_con_check {kind ty vcap tc tcs a hi} {
        set tcx [fmt $tc]
        set td [expr {$tcs - 0.01e-9}]
        set quiet ""
        set stop "[fmt $tc] + 2 * \$nom + 0.5e-9"
        if {$kind eq "latch"} {
            if {$ty eq "setup"} {
                set tcx "[fmt $tc] - x"
                set td [expr {$a - 0.01e-9}]
            } else { set quiet [expr {$vcap ? "hi" : "lo"}] }
        } elseif {$kind eq "icg" && !$vcap} { set quiet lo }
        # a quiet check watches until 3 ns after the latest data edge
        if {$quiet ne ""} { set stop [fmt [expr {$tc + ($ty eq "hold" ? $hi * 1e-9 : 0) + 3e-9}]] }
        return [list $tcx $td $quiet $stop]
    }

    # ---- antenna: pin capacitance and leakage ---------------------------
    # The kit's diode models crawl through a transient (a 9 ns ramp bench
    # ran over 10 min): the capacitance is small-signal, at 1 MHz, with A
    # biased at 0, VDD/2 and VDD; the pin capacitance is their Simpson mean
    # (the charge over a 0 -> VDD swing / VDD; the same for either edge).
    # Leakage: op at A = 0 and A = VDD, power delivered by VDD and by the
    # driver of A (the diodes' reverse current flows from either).
    # Lines: C bias cap; L k idd iin
    proc antenna_deck {info cinfo net} {
        set V [dict get $cinfo vdd]
        set a [::hatsel::spice::node [lindex [dict get $info inputs] 0]]
        # the kit's diode models (dantenna, dpantenna) beside the MOS corner
        # leakage: the netlist as extracted (char::netlist)
        set d "[deck_head $info $cinfo [plain $net]].include diodes.lib\n"
        append d "vin $a 0 dc 0 ac 1\n.control\nset noaskquit\nset numdgt=10\n"
        foreach b {0 0.5 1} {
            append d "alter vin dc = [fmt [expr {$b * $V}]]\nac lin 1 1meg 1meg\n"
            append d "let c = -imag(i(vin)) / (2 * 3.14159265358979 * 1e6)\necho C $b \$&c\ndestroy all\n"
        }
        foreach k {0 1} {
            append d "alter vin dc = [fmt [expr {$k * $V}]]\nop\necho L $k \$&i(vdd) \$&i(vin)\ndestroy all\n"
        }
        return [::hatsel::spice::done $d]
    }
    # The antenna deck written into DIR: the pool job
    proc antenna_job {dir info cinfo net} {
        set deck [dict get $info name]_antenna.sp
        write_file [file join $dir $deck] [antenna_deck $info $cinfo $net]
        return [dict create dir $dir deck $deck]
    }
    # -> dict cin_rise cin_fall (pF) leak {nW at A=0, A=1}
    proc antenna_parse {log V what} {
        set c [lmap l [::hatsel::spice::lines $log C $what] {num [lindex $l 1] "$what cap"}]
        if {[llength $c] != 3} { fail "$what: [llength $c] capacitance lines, not 3" }
        set cin [expr {([lindex $c 0] + 4 * [lindex $c 1] + [lindex $c 2]) / 6.0 * 1e12}]
        set leak {}
        foreach l [::hatsel::spice::lines $log L $what] {
            lassign $l k idd iin
            lappend leak [expr {-([num $idd "$what idd"] * $V + [num $iin "$what iin"] * $k * $V) * 1e9}]
        }
        return [dict create cin_rise $cin cin_fall $cin leak $leak]
    }

    # ---- Liberty --------------------------------------------------------
    # An input pin's opening: direction, rails, capacitances (dict cin_rise
    # cin_fall), EXTRA attribute lines.
    proc latch_pin_in {p c extra} {
        use slews
        set cr [dict get $c cin_rise]
        set cf [dict get $c cin_fall]
        set s "    pin ($p) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        foreach l $extra { append s "      $l;\n" }
        append s "      capacitance : [f6 [expr {($cr + $cf) / 2.0}]];\n"
        append s "      rise_capacitance : [f6 $cr];\n      fall_capacitance : [f6 $cf];\n"
        return "$s      max_transition : [f5 [lindex $slews end]];\n"
    }
    # Pin energy over the slews (KEY clk or d of the reduced tables), WHEN
    proc latch_pin_power {red key when} {
        use slews
        set s "      internal_power () \{\n"
        if {$when ne ""} { append s "        when : \"$when\";\n" }
        foreach e {rise fall} {
            set v [lmap i [lsort -integer [lmap k [dict keys $red $key,*] {lindex [split $k ,] 1}]] {dict get $red $key,$i $e}]
            append s [seq_table1 ${e}_power power_in_[llength $slews] $slews $v "        "]
        }
        return "$s      \}\n"
    }
    # setup and hold timing groups (TYPE rising/falling) related to CK
    proc latch_con {red ck type} {
        use seq_cslews
        set nc [llength $seq_cslews]
        set s ""
        foreach ty {setup hold} {
            append s "      timing () \{\n        related_pin : \"$ck\";\n        timing_type : ${ty}_$type;\n"
            foreach e {rise fall} {
                set rows [lmap i [lsearch -all $seq_cslews *] {lmap j [lsearch -all $seq_cslews *] {dict get $red con,${ty}_$e,${i}_$j}}]
                append s [seq_table2 ${e}_constraint constraint_${nc}x$nc $seq_cslews $seq_cslews $rows "        " f5]
            }
            append s "      \}\n"
        }
        return $s
    }
    # Output pin: the transparent arc (combinational, from the arc bench,
    # reduced red,0) and, for the latch, the GATE->Q rising_edge tables.
    proc latch_pin_out {res info ds fn attrs} {
        use slews loads
        set n [llength $slews]x[llength $loads]
        set arc [lindex [dict get $info arcs] 0]
        set o [dict get $arc out]
        set red [dict get $res red,0]
        set s "    pin ($o) \{\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
        foreach l $attrs { append s "      $l;\n" }
        append s "      $fn;\n      max_capacitance : [f6 [expr {[lindex $loads end] * $ds}]];\n"
        set groups [list [dict get $arc in] "timing_sense : positive_unate;\n        timing_type : combinational" table $red]
        if {[dict get $info kind] eq "latch"} {
            lappend groups [dict get $info seq clocked_on] "timing_sense : non_unate;\n        timing_type : rising_edge" seq [dict get $res seqred]
        }
        foreach {rp tt how r} $groups {
            append s "      timing () \{\n        related_pin : \"$rp\";\n        $tt;\n"
            foreach {nm edge field} {cell_rise rise delay rise_transition rise tran cell_fall fall delay fall_transition fall tran} {
                append s [latch_table $how $nm delay $r $ds $field $edge $n]
            }
            append s "      \}\n      internal_power () \{\n        related_pin : \"$rp\";\n"
            foreach {nm edge} {rise_power rise fall_power fall} { append s [latch_table $how $nm power $r $ds energy $edge $n] }
            append s "      \}\n"
        }
        return "$s    \}\n"
    }
    proc latch_table {how nm tmpl red ds field edge n} {
        use slews loads
        if {$how eq "table"} { return [table $tmpl ${tmpl}_$n $nm $red $ds $field $edge "        " f5] }
        return [seq_table2 $nm ${tmpl}_$n $slews [lmap l $loads {expr {$l * $ds}}] [seq_rows $red $edge $field] "        " f5 f5 f6]
    }

    proc latch_cell_text {res info cell ds} {
        use cap_point
        set kind [dict get $info kind]
        set s "  cell ($cell) \{\n    area : [f6 [dict get $info area]];\n"
        if {$kind eq "antenna"} {
            set a [dict get $res antenna]
            set p [lindex [dict get $info inputs] 0]
            # diodes from A to both rails (dantenna to VSS, dpantenna to
            # VDD); the kit's sg13g2_antennanp carries no such attribute
            append s "    dont_touch : true;\n    dont_use : true;\n    antenna_diode_type : power_and_ground;\n"
            append s [leak_text [dict get $a leak] [list $p]][pg_text][latch_pin_in $p $a {}]
            return "$s    \}\n  \}\n"
        }
        set red [dict get $res seqred]
        lassign [seq_pins $info] ck dp qp
        set ci [lindex $cap_point 0]
        if {$kind eq "icg"} { append s "    clock_gating_integrated_cell : \"latch_posedge\";\n" }
        append s [leak_text [lmap x [dict get $red leak] {lindex $x 0}] {} [seq_leak_when $info]]
        append s [pg_text]
        if {$kind eq "latch"} {
            append s "    latch (IQ, IQN) \{\n      enable : \"$ck\";\n      data_in : \"$dp\";\n    \}\n"
            append s "[latch_pin_in $dp [dict get $red d,$ci] {}][latch_con $red $ck falling][latch_pin_power $red d !$ck]    \}\n"
            append s "[latch_pin_in $ck [dict get $red clk,$ci] {{clock : true}}]      min_pulse_width_high : [f5 [dict get $red mpw_high]];\n"
            append s "[latch_pin_power $red clk {}]    \}\n"
            return "$s[latch_pin_out $res $info $ds {function : "IQ"} {}]  \}\n"
        }
        # clock gate: the latch as a statetable (transparent while CLK = 0)
        append s "    statetable (\"$ck $dp\", \"IQ\") \{\n      table : \"L L : - : L ,\\\n               L H : - : H ,\\\n               H - : - : N \";\n    \}\n"
        append s "    pin (IQ) \{\n      direction : internal;\n      internal_node : \"IQ\";\n    \}\n"
        append s "[latch_pin_in $ck [dict get $red clk,$ci] {{clock : true} {clock_gate_clock_pin : true}}]"
        append s "[latch_pin_power $red clk !$dp]    \}\n"
        append s "[latch_pin_in $dp [dict get $red d,$ci] {{clock_gate_enable_pin : true}}][latch_con $red $ck rising]"
        append s "[latch_pin_power $red d !$ck]    \}\n"
        return "$s[latch_pin_out $res $info $ds "state_function : \"$ck & IQ\"" {{clock_gate_out_pin : true}}]  \}\n"
    }
}
