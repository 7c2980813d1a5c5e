# Flip-flop family: hs33_tcff21, the 21-transistor flop of cdl/hs33_tcff21.cdl
# (docs/flops_circuit.md): dual-rail master x2/x3 written through the
# clocked passes PA/PB, slave QB/Q written through NM4/NM5 over the shared
# clocked foot NM6, virtual supplies e/f kept high by PM4/PM5 (data) or
# PCE/PCF (CLK=0) and the holders PM7/PM8.
#
# One row, 14 gate columns and one diffusion break:
#   n: (filler) x2 |x3| VSS |D| DB  x3 |x2| VSS |CLK| k |x2| QB |Q| VSS |QB| Q
#      <break> (fillers) k |x3| Q
#   p: D |CLK| x2 |x3| VDD |D| DB |CLK| x3 |x2| VDD |CLK| e |x2| VDD |Q| f |QB| Q
#      <break> QB |Q| e |QB| VDD |CLK| f |x3| VDD
# Gate lengths are read from the CDL (NM0/MP0, MN1/MP1, NM4/PM4, NM5/PM5
# share columns and must agree). Routing: Metal1 for the pins and the Q/QB
# pieces beside the break, Metal3 trunks (trunk.tcl) for the rest.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    proc tcff21 {drive} {
        set lens [cdl_lengths [file join $::hatsel::root cdl hs33_tcff21.cdl]]
        set l0 [column_l $lens {N0 P0}]
        set l1 [column_l $lens {N1 P1}]
        set l4 [column_l $lens {NM4 PM4}]
        set l5 [column_l $lens {NM5 PM5}]
        columns [list \
            {c VSS c D}      {- CLK}          {c x2 c x2}    [list x3 x3 $l0] \
            {c VSS c VDD}    {D D}            {c DB c DB}    {- CLK} \
            {c x3 c x3}      [list x2 x2 $l1] {c VSS c VDD}  {CLK CLK} \
            {c k c e}        [list x2 x2 $l4] {c QB c VDD}   {Q Q} \
            {c VSS c f}      {QB QB}          {c Q c Q}      {- -} \
            {c VSS c QB}     {- Q}            {c VSS c e}    {- QB} \
            {c VSS c VDD}    {- CLK}          {c k c f}      [list x3 x3 $l5] \
            {c Q c VDD}]
        set lo [val y_in]; set hi [val y_in_hi]
        set hw [expr {[get m1_w] / 2.0}]
        # pins: D and CLK on the upper pads of full gates (their lower pads
        # take the trunks' vias, whose stubs go down, clear of the pins)
        set pd [pad 2 $hi]; set pclk [pad 5 $hi]
        foreach j {0 1 2 3 4 5 6 7 10 12 13} { pad $j $lo }
        # DB: the input inverter's drains are the source of PB (column 3)
        # Q: the gate-7 pad and the p-only gate 10 reach the joined output
        # column 9 on the lower level (gate 8's pad is on the upper level)
        vjoin 3
        set qs [vjoin 9]
        hwire $lo [gx 7] [gx 10]
        # QB: gate 8 on the upper level; column 10's p strip down to the
        # upper level and on to gate 11
        pad 8 $hi; pad 11 $hi
        strip_to 10 p [expr {$hi - $hw}]
        hwire $hi [cx 10] [gx 11]
        trunks {
            CLK {{g 0 lo} {g 3 lo} {g 5 lo down} {g 12 lo}}
            x3  {{s 4 j} {g 1 lo} {g 13 lo}}
            x2  {{s 1 j} {g 4 lo} {g 6 lo}}
            D   {{s 0 p} {g 2 lo down}}
            k   {{s 6 n} {s 13 n}}
            e   {{s 6 p} {s 11 p}}
            f   {{s 8 p} {s 13 p}}
            QB  {{s 7 n} {g 8 hi} {s 10 p}}
            Q   {{s 9 n} {s 14 n}}
        }
        # the Q pin: the strip's p part, above the lower-level wire and clear
        # of the trunk's Via1 (on the n part): a pin label over a via or a
        # crossing wire leaves Magic's LEF pin a sliver
        lassign $qs qx0 qy0 qx1 qy1
        pin Q $qx0 [expr {$hi - $hw}] $qx1 $qy1 output signal
        pin D {*}$pd input signal
        pin CLK {*}$pclk input signal
        finish CORE
    }
}
# Sequential: the function field stays empty (characterized separately).
# Q is the slave's storage node itself (no output inverter: the paper's 21
# transistors), written through PM3 from the virtual supply f: a weak
# output. Its load axis ends at 20 % of 150 fF = 30 fF, the largest load at
# which the slowest committed corner (ss_3p00V_125C) still writes Q within
# the 2 ns high phase the benches preset Q with (seq_thigh): its
# min_pulse_width_high there is 1.83 ns at 30 fF, 2.12 ns at 37.5 fF (where
# the 2 ns preset no longer writes Q = 0). The pulse widths are measured at
# that largest load (q_storage). docs/char.md.
hatsel::register tcff21 {} ::hatsel::cells::tcff21 {D CLK Q VDD VSS} {} {clocked_on CLK next_state D q Q} {} \
    -load_scale_pct 20 -q_storage 1
