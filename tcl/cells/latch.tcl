# Latch family: hs33_dlhq_1 (positive-level latch, Q follows D while GATE=1)
# and hs33_lgcp_1 (integrated clock gate, GCLK = CLK & GATE latched while
# CLK=0). Both are one static latch: an enable inverter P -> I, an input
# clocked inverter (data -> Yi), a feedback clocked inverter (q -> Yi) and
# an output inverter (Yi -> q), circuits in cdl/hs33_dlhq_1.cdl and
# cdl/hs33_lgcp_1.cdl. The latch row (a single Euler trail):
#   I |P| rails |E1| . |data| Yi |E3| . |q| rails ...
# E1 and E3 are split gates (nMOS and pMOS halves on opposite enables):
#   dlhq: E1 n=GATE p=gb, E3 n=gb p=GATE (transparent while GATE=1)
#   lgcp: E1 n=ckb p=CLK, E3 n=CLK p=ckb (transparent while CLK=0)
# P drives the E1 half on its own pad level (lower: nMOS half, upper: pMOS
# half), I the other one over Metal1; at E3 the levels swap, so P and I
# cross in Metal2: the net wanted on E3's lower pad runs on the track below
# the lower pads (y_sb), the other on the track above the upper pads (y_s).
# Yi runs one Metal2 pitch above (y_yi) to the gates it drives.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Metal2 tracks of the latch: below the lower pads' Via1 landings, above
    # the upper ones', one pitch higher.
    proc latch_tracks {} {
        set l [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        set y_sb [snap [expr {[val y_in] - $l - [get m2_s] - [get m2_w] / 2.0}]]
        set y_s  [snap [expr {[val y_in_hi] + $l + [get m2_s] + [get m2_w] / 2.0}]]
        set y_yi [snap [expr {$y_s + [get m2_w] + [get m2_s]}]]
        return [list $y_sb $y_s $y_yi]
    }

    # y of a pad level: lo (the input track) or hi (the upper input level)
    proc lvl {l} { val [expr {$l eq "lo" ? "y_in" : "y_in_hi"}] }

    # The latch part: columns 0-5 (I, rails, stack, Yi, stack, rails) and gates 0-4 of the row, then TAIL (the
    # slots after the feedback stack's rail column). P, I: enable pin and its
    # inverse; PLEVEL: lo if P drives E1's nMOS half, hi if its pMOS half;
    # DATA: the data pin; Q: the stored output net (gate 4's net).
    # Routes the enables and the data pin; returns the tracks.
    proc latch_core {P I plevel data q tail} {
        set E1 [expr {$plevel eq "lo" ? [list $P $I] : [list $I $P]}]
        set E3 [lreverse $E1]
        columns [concat [list [list c $I c $I] [list $P $P] {c VSS c VDD} $E1 {u - u -} \
            [list $data $data] {c Yi c Yi} $E3 {u - u -} [list $q $q] {c VSS c VDD}] $tail]
        lassign [latch_tracks] y_sb y_s y_yi
        set lo [val y_in]; set hi [val y_in_hi]
        set ilevel [expr {$plevel eq "lo" ? "hi" : "lo"}]
        vjoin 0
        # P: its pin pad on gate 0 at its level, on to E1's half over Metal1
        pin $P {*}[pad 0 [lvl $plevel]] input signal
        pad 1 [lvl $plevel]
        hwire [lvl $plevel] [gx 0] [gx 1]
        # I: the inverter's drain strip to E1's other half over Metal1
        pad 1 [lvl $ilevel]
        hwire [lvl $ilevel] [cx 0] [gx 1]
        # E3's pads, each reached over Metal2 from its own track
        pad 3 $lo; pad 3 $hi
        via1 [gx 3] $lo; via1 [gx 3] $hi
        # P leaves from E1's pad, I from the inverter's strip, at the level
        # each already has there; lower track for the net E3 wants below
        set pfrom [list [gx 1] [lvl $plevel]]
        set ifrom [list [cx 0] [lvl $plevel]]
        via1 {*}$pfrom
        via1 {*}$ifrom
        set low [expr {$plevel eq "lo" ? $ifrom : $pfrom}]
        set high [expr {$plevel eq "lo" ? $pfrom : $ifrom}]
        m2path [list {*}$low [lindex $low 0] $y_sb [gx 3] $y_sb [gx 3] $lo]
        m2path [list {*}$high [lindex $high 0] $y_s [gx 3] $y_s [gx 3] $hi]
        # data pin on the input track
        pin $data {*}[pad 2] input signal
        # Yi: the clocked inverters' common drain, up to its Metal2 track
        vjoin 3
        via1 [cx 3] $y_yi h
        return [list $y_sb $y_s $y_yi]
    }

    # Yi (column 3) to the lower pad of gate J over its Metal2 track.
    proc latch_yi_to {j y_yi} {
        pad $j [val y_in]
        via1 [gx $j] [val y_in]
        m2path [list [cx 3] $y_yi [gx $j] $y_yi [gx $j] [val y_in]]
    }

    # hs33_dlhq_N: GATE is P (nMOS half of E1: transparent while GATE=1).
    # Tail: the output inverter, Yi -> Q; Q feeds back to gate 4 on the
    # upper level over Metal1 (across gate 5, whose pad is on the lower).
    proc dlhq {drive} {
        lassign [latch_core GATE gb lo D Q {{Yi Yi} {c Q c Q}}] y_sb y_s y_yi
        latch_yi_to 5 $y_yi
        set r [vjoin 6]
        pad 4 [val y_in_hi]
        hwire [val y_in_hi] [cx 6] [gx 4]
        pin Q {*}$r output signal
        finish CORE
    }

    # hs33_lgcp_N: CLK is P on E1's pMOS half (transparent while CLK=0),
    # GATE the data. GCLK = NOR(ckb, Yi) = CLK & q: the NOR shares the
    # feedback stack's rail column (nMOS parallel, pMOS stack VDD-ckb-Yi-
    # GCLK); after a diffusion break the output inverter makes q, which
    # returns to gate 4 over the lower Metal2 track.
    #   ... rails |ckb| GCLK/. |Yi| VSS/GCLK <break> rails |Yi| q
    proc lgcp {drive} {
        lassign [latch_core CLK ckb hi GATE q {
            {ckb ckb} {c GCLK u -} {Yi Yi} {c VSS c GCLK} {- -} {c VSS c VDD} {Yi Yi} {c q c q}}] y_sb y_s y_yi
        # ckb on to the NOR's gate 5: the upper track, from E3's column
        pad 5 [val y_in_hi]
        via1 [gx 5] [val y_in_hi]
        m2path [list [gx 3] $y_s [gx 5] $y_s [gx 5] [val y_in_hi]]
        # Yi to the NOR (gate 6) and to the output inverter (gate 8)
        latch_yi_to 6 $y_yi
        latch_yi_to 8 $y_yi
        # q: the inverter's strip down to the lower track, to gate 4
        vjoin 9
        pad 4 [val y_in]
        via1 [cx 9] [val y_in]
        via1 [gx 4] [val y_in]
        m2path [list [cx 9] [val y_in] [cx 9] $y_sb [gx 4] $y_sb [gx 4] [val y_in]]
        # GCLK: the nMOS drain (column 6) and the pMOS stack's end (column
        # 7) meet on the bar above the input pads
        strip_to 6 n [val y_bar1]
        set r [strip_to 7 p [val y_bar0]]
        bar 6 7
        pin GCLK {*}$r output signal
        finish CORE
    }
}
hatsel::register dlhq {1} ::hatsel::cells::dlhq {D GATE Q VDD VSS} {} {} \
    {kind latch enable GATE data D q Q}
hatsel::register lgcp {1} ::hatsel::cells::lgcp {CLK GATE GCLK VDD VSS} {} {} \
    {kind icg clock CLK enable GATE gclk GCLK}
