# HATSEL characterization: the Liberty text (header, tables, combinational
# cells; flip-flop groups in charseqlib.tcl). Sourced by tcl/char.tcl.
# Values %.5f (time, energy), %.6f (capacitance, area), %.8f (leakage): the
# same netlists give the same file byte for byte.

namespace eval hatsel::char {
    proc f5 {x} {
        set s [format %.5f $x]
        if {$s eq "-0.00000"} { set s 0.00000 }
        return $s
    }
    proc f6 {x} {
        set s [format %.6f $x]
        if {$s eq "-0.000000"} { set s 0.000000 }
        return $s
    }
    proc fleak {x} {
        set s [format %.8f $x]
        if {$s eq "-0.00000000"} { set s 0.00000000 }
        return $s
    }
    proc qlist {l fmtp} { return "\"[join [lmap x $l {$fmtp $x}] {, }]\"" }

    proc corner_text {c} {
        set ci [corner $c]
        return "process [dict get $ci model], VDD [format %.2f [dict get $ci vdd]] V, T [dict get $ci temp] C"
    }

    proc lib_header {libname corner {netkind ""}} {
        use slews loads
        set ci [corner $corner]
        set V [format %.2f [dict get $ci vdd]]
        set T [dict get $ci temp]
        set s "library ($libname) \{\n"
        append s "  comment : \"HATSEL 3.3 V cells, IHP SG13G2 thick oxide; corner $corner[expr {[dict get $ci long] eq $corner ? "" : " ([dict get $ci long])"}]: [corner_text $corner]$netkind\";\n"
        append s "  delay_model : table_lookup;\n"
        append s "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
        append s "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n"
        append s "  capacitive_load_unit (1,pf);\n"
        foreach e {rise fall} {
            append s "  input_threshold_pct_$e : 50;\n  output_threshold_pct_$e : 50;\n"
            append s "  slew_lower_threshold_pct_$e : 20;\n  slew_upper_threshold_pct_$e : 80;\n"
        }
        append s "  slew_derate_from_library : 1.0;\n"
        append s "  nom_process : 1;\n  nom_voltage : $V;\n  nom_temperature : $T;\n"
        append s "  operating_conditions ($corner) \{\n    /* process [dict get $ci model] (cornerMOShv.lib), VDD $V V, T $T C */\n    process : 1;\n    voltage : $V;\n    temperature : $T;\n  \}\n"
        append s "  default_operating_conditions : $corner;\n"
        append s "  voltage_map (VDD, $V);\n  voltage_map (VSS, 0.00);\n"
        append s "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n"
        append s "  default_input_pin_cap : 0.003;\n  default_output_pin_cap : 0;\n  default_inout_pin_cap : 0.003;\n"
        append s "  default_max_transition : [f5 [lindex $slews end]];\n"
        set n [llength $slews]x[llength $loads]
        append s "  lu_table_template (delay_$n) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
        append s "    index_1 ([qlist $slews f5]);\n    index_2 ([qlist $loads f6]);\n  \}\n"
        append s "  power_lut_template (power_$n) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
        append s "    index_1 ([qlist $slews f5]);\n    index_2 ([qlist $loads f6]);\n  \}\n"
        append s [seq_templates]
        return $s
    }

    proc table {kind tmpl name red ds field edge ind fmtp} {
        use slews loads
        set ls [lmap l $loads {expr {$l * $ds}}]
        set s "$ind$name ($tmpl) \{\n"
        append s "$ind  index_1 ([qlist $slews f5]);\n$ind  index_2 ([qlist $ls f6]);\n"
        append s "$ind  values ( \\\n"
        set rows {}
        set i 0
        foreach sl $slews {
            set row {}
            set j 0
            foreach l $ls {
                lappend row [dict get $red pt,${i}_$j $edge $field]
                incr j
            }
            lappend rows "$ind    [qlist $row $fmtp]"
            incr i
        }
        append s "[join $rows ", \\\n"] \\\n$ind  );\n$ind\}\n"
        return $s
    }

    # Leakage per state of PINS (LEAK: nW, in the order of [states PINS])
    # and its mean.
    proc leak_text {leak pins {sts ""}} {
        set sum 0.0
        foreach x $leak { set sum [expr {$sum + $x}] }
        set s "    cell_leakage_power : [fleak [expr {$sum / [llength $leak]}]];\n"
        if {[llength $pins] || $sts ne ""} {
            if {$sts eq ""} { set sts [states $pins] }
            foreach st $sts x $leak {
                append s "    leakage_power () \{\n      when : \"[when_of $st]\";\n      value : [fleak $x];\n    \}\n"
            }
        }
        return $s
    }
    proc pg_text {} {
        set s ""
        foreach pg {VDD VSS} type {primary_power primary_ground} {
            append s "    pg_pin ($pg) \{\n      voltage_name : $pg;\n      pg_type : $type;\n    \}\n"
        }
        return $s
    }

    proc cell_text {res} {
        use slews loads cap_point
        set info [dict get $res info]
        set cell [dict get $info name]
        set kind [dict get $info kind]
        set ds [dict get $info dscale]
        if {$kind eq "seq" && [dict exists $info seq clear]} { return [rst_cell_text $res $info $cell $ds] }
        if {$kind eq "seq"} { return [seq_cell_text $res $info $cell $ds] }
        if {$kind in {latch icg antenna}} { return [latch_cell_text $res $info $cell $ds] }
        set n [llength $slews]x[llength $loads]
        set s "  cell ($cell) \{\n"
        append s "    area : [f6 [dict get $info area]];\n"
        if {$kind eq "physical"} {
            append s "    dont_touch : true;\n    dont_use : true;\n"
            if {[dict get $info func] eq "fill"} { append s "    is_filler_cell : true;\n" }
            if {[dict get $info func] eq "tap"} { append s "    is_tap_cell : true;\n" }
        } else {
            append s [leak_text [dict get $res leak] [dict get $info inputs]]
        }
        append s [pg_text]
        if {$kind eq "physical"} { return "$s  \}\n" }
        set arcs [dict get $info arcs]
        # input pins
        foreach p [dict get $info inputs] {
            append s "    pin ($p) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
            set ai [lsearch -exact [lmap a $arcs {dict get $a in}] $p]
            if {$ai >= 0} {
                set pt [dict get $res red,$ai pt,[join $cap_point _]]
                set cr [dict get $pt cin_rise]
                set cf [dict get $pt cin_fall]
                append s "      capacitance : [f6 [expr {($cr + $cf) / 2.0}]];\n"
                append s "      rise_capacitance : [f6 $cr];\n      fall_capacitance : [f6 $cf];\n"
            }
            append s "      max_transition : [f5 [lindex $slews end]];\n    \}\n"
        }
        foreach o [dict get $info outputs] {
            append s "    pin ($o) \{\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
            append s "      function : \"[dict get $info functions $o]\";\n"
            if {$kind eq "logic"} {
                append s "      max_capacitance : [f6 [expr {[lindex $loads end] * $ds}]];\n"
            }
            set ai 0
            foreach a $arcs {
                if {[dict get $a out] ne $o} { incr ai; continue }
                set red [dict get $res red,$ai]
                set w [dict get $a when]
                append s "      timing () \{\n        related_pin : \"[dict get $a in]\";\n"
                append s "        timing_sense : [dict get $a sense];\n        timing_type : combinational;\n"
                if {$w ne ""} { append s "        when : \"$w\";\n        sdf_cond : \"$w\";\n" }
                foreach {nm edge field} {cell_rise rise delay rise_transition rise tran cell_fall fall delay fall_transition fall tran} {
                    append s [table delay delay_$n $nm $red $ds $field $edge "        " f5]
                }
                append s "      \}\n"
                append s "      internal_power () \{\n        related_pin : \"[dict get $a in]\";\n"
                if {$w ne ""} { append s "        when : \"$w\";\n" }
                foreach {nm edge} {rise_power rise fall_power fall} {
                    append s [table power power_$n $nm $red $ds energy $edge "        " f5]
                }
                append s "      \}\n"
                incr ai
            }
            append s "    \}\n"
        }
        append s "  \}\n"
        return $s
    }

    # Write a library of RESULTS (list of task results, in order) to FILE.
    proc write_lib {file libname corner reslist} {
        set kinds {}
        foreach r $reslist {
            if {![dict exists $r net]} { continue }
            set o [lindex [dict get $r net] 2]
            if {[string match *.cdl $o]} { set k "hand-written CDL, no parasitics" } elseif {
                [file dirname [file normalize $o]] eq [file normalize [file join [builddir] ext]]} {
                set k "extracted build/ext"
            } else { set k "folder [file tail [file dirname $o]]" }
            if {$k ni $kinds} { lappend kinds $k }
        }
        set nk [expr {[llength $kinds] ? "; netlists: [join $kinds {, }]" : ""}]
        set text [lib_header $libname $corner $nk]
        foreach r $reslist { append text [cell_text $r] }
        append text "\}\n"
        ::hatsel::atomic $file { write_file $path $text }
        return $file
    }

}
