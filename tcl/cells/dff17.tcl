# Flip-flop family: hs33_dff17, the 17-transistor single-phase flip-flop of
# cdl/hs33_dff17.cdl (docs/flops_circuit.md: master x2 written from D
# through the clocked pass PM6, x3 = !x2; slave bistable QB/QS on the
# virtual supplies e/f, written through the clocked passes NM4 and NE;
# output inverter Q = !QB).
#
# Device widths and lengths are circuit choices, not layout rules: they are
# read from the CDL when the cell is drawn. Narrow devices keep a slice of
# their band (draw.tcl, narrow); a gate slot carries one poly length, so the
# devices sharing a slot must agree (the split slot NM0/PM0 has L 0.9).
#
# One row, 12 gate slots (g0..g11, g9 a diffusion break) and 13 columns
# (C0..C12). Columns n net / p net ("stub": a contacted diffusion end tied
# to VSS; "." no diffusion); gates n device / p device, gate net:
#   C0  stub/D     g0  -/PM6 CLK        C1  x2/x2      g1  NM0 x3 / PM0 e (split)
#   C2  VSS/VDD    g2  NM1/PM1 x2       C3  x3/x3      g3  NM4/- CLK
#   C4  QB/QB      g4  NE CLK / PM2 QS (split)         C5  e/e
#   g5  -/PX CLK   C6  ./f   g6  -/PM5 x3    C7  QB/VDD    g7  NM2/PM8 QS
#   C8  VSS/f      g8  NM3/PM3 QB   C9  QS/QS   g9  break   C10 stub/e
#   g10 -/PM4 x2   C11 VSS/VDD      g11 NO/PO QB            C12 Q/Q
#
# Routing. Metal1: lo and hi are the two pad levels between the bands; a
# narrow pMOS keeps its slice against the VDD edge of the band, which leaves
# room for a third, middle pad on its gate below the slice. Metal2: B1, B2
# below the lower pads (B1 at the bottom of the Metal2 band). Metal3: M3x
# (x2) at the top of the Metal2 band, M3e (e) M3.b below it, QS at the
# middle-pad height.
#   x2   hi: C1 strip - g2 pad (g1's pads are at lo and in the middle);
#        M3x: C1 - g10 pad (Via stack on the pad)
#   x3   lo: C3 strip - g1 n pad; B1: C3 - g6 pad (lo)
#   CLK  B2: g0, g4 (n half), g5 pads (lo); poly g3-g4; pin g3 pad
#   e    g1 middle pad up to M3e; C5 and C10 strips (Via stacks)
#   QS   lo: C9 strip - g7 pad; Metal3 between the g4 and g7 middle pads
#   f    hi: C6 strip - C8 strip (g6, g7 pads at lo)
#   QB   Metal2 at hi: C4 strip - C7 (down to its nMOS strip) - g8 pad;
#        B1: g8 - g11 pad (lo)
#   D    C0 pMOS strip (pin);  Q  C12 strip (pin)
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Devices of CDL FILE: dict name -> {w l} (um).
    proc cdl_sizes {file} {
        set fh [open $file]; set txt [read $fh]; close $fh
        set out [dict create]
        foreach line [split $txt \n] {
            if {[regexp -nocase {^M(\S+)\s.*\sw=([0-9.eE+-]+)u?\s+l=([0-9.eE+-]+)u?(\s|$)} $line -> name w l]} {
                dict set out $name [list [snap $w] [snap $l]]
            }
        }
        return $out
    }
    # Slot of gate nets NN/PN with devices DN/DP ("-" none): {NN PN L {WN WP}}.
    proc slot {sz nn pn dn dp} {
        set l ""; set ws {}
        foreach d [list $dn $dp] {
            if {$d eq "-"} { lappend ws ""; continue }
            if {![dict exists $sz $d]} { error "dff17: device $d not in the CDL" }
            lassign [dict get $sz $d] w x
            if {$l ne "" && $x != $l} { error "dff17: $dn and $dp share a gate slot but have L $l and $x" }
            set l $x; lappend ws $w
        }
        return [list $nn $pn $l $ws]
    }

    # Pad on gate J of a narrow pMOS between the upper pads and the slice
    # (which lies against the VDD side of the band): M1.b above the upper
    # pads, Cnt.e below the slice.
    proc mid_pad {j} {
        set s [dict get $::hatsel::draw::geo slice,[expr {$j + 1}],p]
        if {$s eq ""} { error "dff17: gate $j has no narrow pMOS for a middle pad" }
        set y [snapup [expr {[val y_in_hi] + [val pad_h] + [get m1_s]}]]
        if {$y + [get cnt_w] / 2.0 > [lindex $s 0] - [get cnt_poly_diff_s] + 1e-6} {
            error "dff17: no room for a pad on gate $j below its slice"
        }
        pad $j $y
        return $y
    }
    # Via1 + Via2 stack at (X, Y): Metal1 to Metal3, its Metal2 stretched
    # along x to M2.d, towards SIDE (-1 left, 0 both, 1 right).
    proc stack {x y {o v} {side 0}} {
        via1 $x $y $o; via2 $x $y $o
        set h [expr {[get m2_w] / 2.0}]
        set d [expr {[get m2_area] / [get m2_w]}]
        set x0 [expr {$side > 0 ? $x - $h : ($side < 0 ? $x - $d + $h : $x - $d / 2.0)}]
        rect metal2 $x0 [expr {$y - $h}] [expr {$x0 + $d}] [expr {$y + $h}]
    }

    proc dff17 {drive} {
        set sz [cdl_sizes [file join $::hatsel::root cdl hs33_dff17.cdl]]
        columns [list \
            {c VSS c D}   [slot $sz - CLK - PM6]    {c x2 c x2} \
            [slot $sz x3 e NM0 PM0]                 {c VSS c VDD} \
            [slot $sz x2 x2 NM1 PM1]                {c x3 c x3} \
            [slot $sz CLK - NM4 -]                  {c QB c QB} \
            [slot $sz CLK QS NE PM2]                {c e c e} \
            [slot $sz - CLK - PX]                   {x - c f} \
            [slot $sz - x3 - PM5]                   {c QB c VDD} \
            [slot $sz QS QS NM2 PM8]                {c VSS c f} \
            [slot $sz QB QB NM3 PM3]                {c QS c QS} \
            {- -}                                   {c VSS c e} \
            [slot $sz - x2 - PM4]                   {c VSS c VDD} \
            [slot $sz QB QB NO PO]                  {c Q c Q}]

        set lo [val y_in]; set hi [val y_in_hi]
        set hw1 [expr {[get m1_w] / 2.0}]
        set l [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        set a1 [expr {[get v1_w] / 2.0 + [get v1_enc]}]
        # Metal2: B1 at the bottom of the band, B2 one wire and space up
        set b1 [val m2_ylo]
        set b2 [snap [expr {$b1 + [get m2_w] + [get m2_s]}]]
        # Metal3: M3x (x2) at the top of the Metal2 band, M3e (e) M3.b
        # below it, clear of M3x by its Via2 landings
        set m3x [val m2_yhi]
        set m3e [snapdown [expr {$m3x - [get m3_w] / 2.0 - [get m3_s] - [get v2_cut] / 2.0 - [get v2_enc_end]}]]

        foreach i {1 3 4 5 9 12} { set strip($i) [vjoin $i] }

        # x2: C1 - g2 pad at hi; M3x from C1 to the g10 pad
        pad 2 $hi
        hwire $hi [cx 1] [gx 2]
        strip_to 1 p [expr {$m3x + $a1}]
        stack [cx 1] $m3x h -1
        pad 10 $hi; stack [gx 10] $hi
        m3path [list [cx 1] $m3x [gx 10] $m3x [gx 10] $hi]

        # x3: C3 - g1 n pad at lo; B1 from C3 to the g6 pad (lo)
        pad 1 $lo
        hwire $lo [cx 3] [gx 1]
        via1 [cx 3] $b1 h
        pad 6 $lo; via1 [gx 6] $lo
        m2path [list [cx 3] $b1 [gx 6] $b1 [gx 6] $lo]

        # CLK: pads g0, g4 (n half), g5 at lo on B2; poly g3-g4 at lo; the
        # pin is the g3 pad (no Via1 on it: the LEF pin keeps the whole pad)
        pad 0 $lo; set pclk [pad 3 $lo]; pad 4 $lo; pad 5 $lo
        polybar 3 4
        foreach j {0 4 5} { via1 [gx $j] $lo }
        m2path [list [gx 0] $lo [gx 0] $b2 [gx 5] $b2 [gx 5] $lo]
        m2path [list [gx 4] $lo [gx 4] $b2]

        # e: g1 middle pad, C5 and C10 strips on M3e
        set ym [mid_pad 1]
        via1 [gx 1] $ym
        m2path [list [gx 1] $ym [gx 1] $m3e]
        via2 [gx 1] $m3e h
        foreach i {5 10} {
            lassign [dict get $::hatsel::draw::geo strip,$i,p] s0 s1
            strip_to $i p [snap [expr {min($m3e - $a1, $s1 - [get m1_area] / [val strip_w])}]]
            stack [cx $i] $m3e v -1
        }
        m3path [list [gx 1] $m3e [cx 10] $m3e]

        # QS: C9 - g7 pad at lo; g4 and g7 middle pads on Metal3
        pad 7 $lo
        hwire $lo [gx 7] [cx 9]
        mid_pad 4; mid_pad 7
        foreach j {4 7} { stack [gx $j] $ym }
        m3path [list [gx 4] $ym [gx 7] $ym]

        # f: C6 - C8 at hi
        foreach i {6 8} { strip_to $i p [expr {$hi - $hw1}] }
        hwire $hi [cx 6] [cx 8]

        # QB: Metal2 at hi from C4 over C7 (down to its nMOS strip) to the
        # g8 pad; B1 from g8 to the g11 pad (lo)
        via1 [cx 4] $hi
        # the C7 nMOS strip (one contact of a narrow device) grown to M1.d
        lassign [dict get $::hatsel::draw::geo strip,7,n] s0 s1
        set s1 [snap [expr {max($s1, $s0 + [get m1_area] / [val strip_w])}]]
        strip_to 7 n $s1
        set yn [expr {$s1 - $l}]
        via1 [cx 7] $yn
        pad 8 $hi; via1 [gx 8] $hi
        m2path [list [cx 4] $hi [gx 8] $hi]
        m2path [list [cx 7] $hi [cx 7] $yn]
        pad 11 $lo; via1 [gx 11] $lo
        m2path [list [gx 8] $hi [gx 8] $b1 [gx 11] $b1 [gx 11] $lo]

        pin CLK {*}$pclk input signal
        lassign [dict get $::hatsel::draw::geo strip,0,p] d0 d1
        pin D {*}[strip_to 0 p $d0] input signal
        pin Q {*}$strip(12) output signal
        finish CORE
    }
}
# Sequential: the function field stays empty (characterized separately).
hatsel::register dff17 {} ::hatsel::cells::dff17 {D CLK Q VDD VSS} {} {clocked_on CLK next_state D q Q}
