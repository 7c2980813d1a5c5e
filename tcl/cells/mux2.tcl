# Multiplexer family: hs33_mux2_N, X = S ? A1 : A0.
# An inverter makes SB from S; two clocked inverters (A0 enabled by SB/S,
# A1 by S/SB) share their output Yi, which an output inverter turns into X.
# In one diffusion row, rails shared at both ends of the clocked pair:
#   SB | S | rails | E0 | . | A0 | Yi | A1 | . | E1 | rails | Yi | X
# E0 and E1 are split gates (nMOS and pMOS halves on opposite clock
# phases), so S and SB cross: they do it in Metal2, and so does Yi on its
# way to the output inverter, above the input pads.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Drive N: the output inverter has N fingers (X drains shared between
    # finger pairs, sources on the rails), the rest stays as at drive 1.
    proc mux2 {drive} {
        set slots {
            {c SB c SB} {S S} {c VSS c VDD} {SB S} {u m1 u m2} {A0 A0}
            {c Yi c Yi} {A1 A1} {w m3 w m4} {S SB} {c VSS c VDD}
        }
        set xcols {}
        for {set f 0} {$f < $drive} {incr f} {
            lappend slots {Yi Yi} [expr {$f % 2 == 0 ? {c X c X} : {c VSS c VDD}}]
            if {$f % 2 == 0} { lappend xcols [expr {6 + $f}] }
        }
        columns $slots
        # the output stage's gates share one poly bar and the pad of gate 5
        polybar 5 [expr {4 + $drive}]
        set lo [val y_in]; set hi [val y_in_hi]
        # Via1 landing half-length (V1.a/2 + V1.c1) and a Metal2 track pitch
        set l [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        set pitch2 [expr {[get m2_w] + [get m2_s]}]
        # Metal2 levels: SB below the input pads' via landings, S above the
        # upper pads' landings, Yi one Metal2 pitch higher
        set y_sb [expr {$lo - $l - [get m2_s] - [get m2_w] / 2.0}]
        set y_s  [expr {$hi + $l + [get m2_s] + [get m2_w] / 2.0}]
        set y_yi [expr {$y_s + $pitch2}]
        # inputs A0, A1 on the input track; S on the upper level
        pin A0 {*}[pad 2] input signal
        pin A1 {*}[pad 3] input signal
        set ps [pad 0 $hi]
        pin S {*}$ps input signal
        # SB: the inverter's drain strip, to the nMOS half of E0 (lower level)
        # and, over Metal2, to the pMOS half of E1 (upper level)
        vjoin 0
        pad 1 $lo
        hwire $lo [cx 0] [gx 1]
        via1 [cx 0] $lo
        via1 [cx 5] $hi
        m2path [list [cx 0] $lo [cx 0] $y_sb [cx 5] $y_sb [cx 5] $hi]
        pad 4 $hi
        hwire $hi [cx 5] [gx 4]
        # S: the pin pad to the pMOS half of E0 (upper level) and, over
        # Metal2, to the nMOS half of E1 (lower level)
        pad 1 $hi
        hwire $hi [gx 0] [gx 1]
        via1 [cx 1] $hi
        via1 [cx 4] $lo
        m2path [list [cx 1] $hi [cx 1] $y_s [cx 4] $y_s [cx 4] $lo]
        pad 4 $lo
        hwire $lo [cx 4] [gx 4]
        # Yi: the clocked inverters' common drain to the output inverter
        vjoin 3
        via1 [cx 3] $y_yi h
        pad 5 $lo
        via1 [gx 5] $lo
        m2path [list [cx 3] $y_yi [gx 5] $y_yi [gx 5] $lo]
        # X: its drain strips, joined by the output bar if more than one
        foreach i $xcols { set r [vjoin $i] }
        if {[llength $xcols] > 1} { bar [lindex $xcols 0] [lindex $xcols end] }
        pin X {*}$r output signal
        finish CORE
    }
}
hatsel::register mux2 {1 2} ::hatsel::cells::mux2 {A0 A1 S X VDD VSS} {X (A0&!S)|(A1&S)}
