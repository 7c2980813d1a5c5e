# Flip-flop family: hs33_dfrbp_1, positive-edge D flop with active-low
# asynchronous reset RESET_B, outputs Q and Q_N (cdl/hs33_dfrbp_1.cdl): the
# transmission-gate flop of hs33_tgff24 with the master feedback inverter
# and the slave forward inverter made NAND2 with RESET_B, and an inverter
# for Q_N.
#
# Every nMOS shares its gate column with its pMOS partner (TGs as split
# gates); the row is three Euler trails with two diffusion breaks:
#   ckb |CLK| rail |D| n1 |TG1| m1 |TG2| m3 |m2| a1/VDD |RB| VSS/m3
#   cki |ckb| rail |m1| m2 |TG3| s1 |TG4| s3 |s2| rail |s2| Q
#   Q_N |s3| rail |RB| a2/s2 |s1| s2/VDD
# (a1, a2: the NAND stacks' inner nodes, no contact). TG1, TG4: nMOS ckb,
# pMOS cki; TG2, TG3: nMOS cki, pMOS ckb. The local clocks meet the split
# gates on both input levels, so each has a low trunk (lower pads) and a
# high trunk (upper pads and the other gates), joined on its own output
# column; Metal3 trunks (trunk.tcl) carry every net but the pins.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    proc dfrbp {drive} {
        columns {
            {c ckb c ckb}  {CLK CLK}  {c VSS c VDD}  {D D}      {c n1 c n1}
            {ckb cki}      {c m1 c m1} {cki ckb}     {c m3 c m3} {m2 m2}
            {u a1 c VDD}   {RESET_B RESET_B}         {c VSS c m3}
            {- -}
            {c cki c cki}  {ckb ckb}  {c VSS c VDD}  {m1 m1}    {c m2 c m2}
            {cki ckb}      {c s1 c s1} {ckb cki}     {c s3 c s3} {s2 s2}
            {c VSS c VDD}  {s2 s2}    {c Q c Q}
            {- -}
            {c Q_N c Q_N}  {s3 s3}    {c VSS c VDD}  {RESET_B RESET_B}
            {u a2 c s2}    {s1 s1}    {c s2 c VDD}
        }
        # gates: 0 CLK 1 D 2 TG1 3 TG2 4 m2 5 RB 6 break 7 ckb 8 m1 9 TG3
        #        10 TG4 11 s2 12 s2 13 break 14 s3 15 RB 16 s1
        set lo [val y_in]; set hi [val y_in_hi]
        foreach j {2 3 9 10} { pad $j $lo; pad $j $hi }
        foreach j {4 5 7 8 11 14 15 16} { pad $j $lo }
        pad 15 $hi
        polybar 11 12
        vjoin 2
        # m3: the TG2 column to the NAND's output strip (column 6) on the
        # upper level, over the lower pads of m2 and RESET_B; s2 likewise
        # from the slave NAND's p strip (column 16) to its n strip (17)
        set hw [expr {[get m1_w] / 2.0}]
        vjoin 4
        strip_to 6 p [expr {$hi - $hw}]
        hwire $hi [cx 4] [cx 6]
        strip_to 16 p [expr {$hi - $hw}]
        strip_to 17 n [expr {$hi + $hw}]
        hwire $hi [cx 16] [cx 17]
        trunks {
            ckb_lo {{s 0 j} {g 2 lo} {g 10 lo}}
            cki_lo {{s 7 j} {g 3 lo} {g 9 lo}}
            ckb_hi {{s 0 j} {g 3 hi} {g 7 lo} {g 9 hi}}
            cki_hi {{s 7 j} {g 2 hi} {g 10 hi}}
            m1     {{s 3 j} {g 8 lo}}
            m2     {{s 9 j} {g 4 lo}}
            RB     {{g 5 lo} {g 15 hi up}}
            s1     {{s 10 j} {g 16 lo}}
            s2     {{g 11 lo} {s 17 n}}
            s3     {{s 11 j} {g 14 lo}}
        }
        pin CLK {*}[pad 0 $lo] input signal
        pin D {*}[pad 1 $lo] input signal
        pin RESET_B {*}[pad 15 $lo] input signal
        pin Q {*}[vjoin 13] output signal
        pin Q_N {*}[vjoin 14] output signal
        finish CORE
    }
}
# Sequential with an asynchronous clear (RESET_B low: Q = 0, Q_N = 1). The
# Verilog model's recovery/removal limits come from the Liberty's tables
# (tcl/views.tcl verilog_checks), as every other timing check's.
hatsel::register dfrbp {1} ::hatsel::cells::dfrbp {D CLK RESET_B Q Q_N VDD VSS} {} \
    {clocked_on CLK next_state D q Q qn Q_N clear RESET_B'}
