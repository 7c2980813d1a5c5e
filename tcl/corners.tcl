# Corner order of the committed Liberty files, for the datasheets: the
# table points where slow (ss_3p00V_125C) is not slower than typ
# (tt_3p30V_25C), or typ not slower than fast (ff_3p60V_m40C). Such a point
# is a real property of the cell, named in its datasheet (tcl/report.tcl);
# tests/test_corners.tcl fails on any point the datasheet does not name.
namespace eval hatsel::corners {
    variable order {ss_3p00V_125C tt_3p30V_25C ff_3p60V_m40C}

    # Delay tables of CELL in FILE: dict "pin related when table" -> {index_1
    # index_2 values}, for combinational, CLK->Q and clear arcs: delays and
    # output transitions.
    proc tables {file cell} {
        set out [dict create]
        foreach it [hatsel::lib::cell $file $cell] {
            if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
            foreach tg [hatsel::lib::groups [lindex $it 3] timing] {
                if {[hatsel::lib::attr $tg timing_type] ni {combinational rising_edge clear}} continue
                foreach tb {cell_rise cell_fall rise_transition fall_transition} {
                    foreach g [hatsel::lib::groups $tg $tb] {
                        dict set out [list [lindex $it 2 0] [hatsel::lib::attr $tg related_pin] [hatsel::lib::attr $tg when] $tb] \
                            [lmap k {index_1 index_2 values} {hatsel::lib::nums [hatsel::lib::complex $g $k]}]
                    }
                }
            }
        }
        return $out
    }

    # -> list of {pin related when table slew load ss tt ff} out of order
    proc exceptions {libdir cell} {
        variable order
        set t [lmap c $order {tables [file join $libdir hs33_$c.lib] $cell}]
        set out {}
        dict for {k v} [lindex $t 1] {
            lassign $v i1 i2 vt
            if {![dict exists [lindex $t 0] $k] || ![dict exists [lindex $t 2] $k]} continue
            set n 0
            foreach s [lindex [dict get [lindex $t 0] $k] 2] m $vt f [lindex [dict get [lindex $t 2] $k] 2] {
                if {!($s > $m && $m > $f)} {
                    lappend out [list {*}$k [lindex $i1 [expr {$n / [llength $i2]}]] [lindex $i2 [expr {$n % [llength $i2]}]] $s $m $f]
                }
                incr n
            }
        }
        return $out
    }

    # Datasheet paragraph naming CELL's exceptions ("" if none).
    proc note {libdir cell} {
        set ex [exceptions $libdir $cell]
        if {![llength $ex]} { return "" }
        set s "Corner order exceptions (ss_3p00V_125C > tt_3p30V_25C > ff_3p60V_m40C does not hold; tests/test_corners.tcl):\n\n"
        append s "| arc | table | input slew (ns) | load (pF) | ss 125 C | tt 25 C | ff -40 C |\n|---|---|---|---|---|---|---|\n"
        foreach e $ex {
            lassign $e pin rel when tb sl ld vs vt vf
            append s "| $rel -> $pin[expr {$when eq "" ? "" : " when $when"}] | $tb | $sl | $ld | $vs | $vt | $vf |\n"
        }
        append s "\nAt the slowest input ramp and the lightest load the delay is the time the input ramp takes from 50 % to the"
        append s " cell's switching point, not a matter of drive current; the switching point moves with the threshold"
        append s " voltages (higher at -40 C) against VDD, so here the fast corner is not the fastest."
        append s " The same holds for an output transition at a slow input ramp and a light load: the output moves while"
        append s " the input is still ramping, so its edge is set by the input ramp and the gate's gain around the"
        append s " switching point rather than by drive current, and the fast corner's edge is not the shortest.\n"
        return $s
    }
}
