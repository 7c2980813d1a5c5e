# Flip-flop family: hs33_lrff19, the 19-transistor flop of cdl/hs33_lrff19.cdl
# (docs/flops_circuit.md): master x2/x3 written through the clocked pass PM6,
# slave QB/QS written through NM4/NM5 over the clocked foot NM6, virtual
# supplies e/f with the bridge PX, output inverter NMO/PMO (Q = !QB).
#
# One row, 14 gate columns; n band and p band are each two Euler trails:
#   n: Q |QB| VSS |QB| QS  x2 |x3| VSS |CLK| k |x2| QB |QS| VSS
#      VSS |x2| x3  (fillers)  k |x3| QS  (filler)
#   p: Q |QB| VDD |x2| x3 |x2| VDD |x3| x2 |CLK| D |CLK| x2
#      QB |QS| e |x2| VDD |QB| e |CLK| f |QS| VDD |x3| f |QB| QS
# Gate lengths are read from the CDL (one poly length per gate column:
# NM0/PM0 and NM1/PM4 share columns and must agree).
# Routing: Metal1 for the pins and two split-gate pairs, Metal3 trunks
# (trunk.tcl) for every other net.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    proc lrff19 {drive} {
        set lens [cdl_lengths [file join $::hatsel::root cdl hs33_lrff19.cdl]]
        set l0 [column_l $lens {NM0 PM0}]
        set l1 [column_l $lens {NM1 PM4}]
        columns [list \
            {c Q c Q}       {QB QB}          {c VSS c VDD}  {QB x2} \
            {c QS c x3}     {- x2}           {c x2 c VDD}   [list x3 x3 $l0] \
            {c VSS c x2}    {CLK CLK}        {c k c D}      {x2 CLK} \
            {c QB c x2}     {QS -}           {c VSS c QB}   {- QS} \
            {c VSS c e}     [list x2 x2 $l1] {c x3 c VDD}   {- QB} \
            {c VSS c e}     {- CLK}          {c VSS c f}    {- QS} \
            {c k c VDD}     {x3 x3}          {c QS c f}     {- QB} \
            {c VSS c QS}]
        set lo [val y_in]; set hi [val y_in_hi]
        # QB reaches the n half of the split gate 1, QS the p-only gate 7,
        # over poly bars on the lower level
        polybar 0 1
        polybar 6 7
        # x2: the p half of gate 1 to the p-only gate 2 on the upper level
        pad 1 $hi; pad 2 $hi
        hwire $hi [gx 1] [gx 2]
        # CLK: the pin pad (upper level of gate 4) to the p half of gate 5
        set pclk [pad 4 $hi]; pad 5 $hi
        hwire $hi [gx 4] [gx 5]
        foreach j {0 3 4 5 6 8 9 10 11 12 13} { pad $j $lo }
        # D (the p strip of column 5) keeps a Via1 spot clear of stubs
        trunks {
            QB  {{g 0 lo} {g 9 lo} {g 13 lo} {s 6 n} {s 7 p}}
            x2  {{g 1 hi} {g 5 lo} {g 8 lo} {s 3 n} {s 4 p} {s 6 p}}
            QS  {{g 6 lo} {g 11 lo} {s 2 n} {s 13 n} {s 14 p}}
            x3  {{g 3 lo} {g 12 lo} {s 2 p} {s 9 n}}
            CLK {{g 4 lo down} {g 10 lo}}
            k   {{s 5 n} {s 12 n}}
            e   {{s 8 p} {s 10 p}}
            f   {{s 11 p} {s 13 p}}
        } [list [trunk_pin_spot 5 p]]
        pin Q {*}[vjoin 0] output signal
        pin CLK {*}$pclk input signal
        lassign [dict get $::hatsel::draw::geo strip,5,p] d0 d1
        pin D {*}[strip_to 5 p $d0] input signal
        finish CORE
    }
}
# Sequential: the function field stays empty (characterized separately).
hatsel::register lrff19 {} ::hatsel::cells::lrff19 {D CLK Q VDD VSS} {} {clocked_on CLK next_state D q Q}
