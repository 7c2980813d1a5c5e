# Antenna diode: hs33_antenna, pin A on two reverse-biased diodes, the
# function of the kit's sg13g2_antennanp (A over an n+/substrate diode,
# dantenna, to VSS and a p+/NWell diode, dpantenna, to VDD), layout ours.
# Magic's kit tech offers diodes only as the low-voltage types ndiode/pdiode
# (extracted as dantenna/dpantenna, written with the Recog.diode marker the
# kit's LVS deck needs); there is no thick-oxide diode type, and ThickGateOx
# is only grown from hv diffusion. A junction diode has no gate oxide, and
# the kit itself puts dantenna/dpantenna across its 3.3 V pad supplies
# (libs.ref/sg13g2_io/cdl/sg13g2_io.cdl), so the low-voltage types stand
# 3.3 V. ThickGateOx must still run unbroken along the row (a 1-site fill
# beside a cell without it would leave a ThickGateOx island narrower than
# TGO.f): the cell carries floating hv strips at both side edges, as
# hs33_fill_1 does (hvndiff in the nMOS band, hvpdiff in the NWell), Act.b
# from the diodes; Magic grows ThickGateOx round them (TGO.a) and closes
# the gap over the narrow diodes (its THKOX rule bridges gaps under TGO.e),
# so the diodes sit under thick oxide and the row's oxide is continuous.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    proc antenna {drive} {
        # floating strips at the side margin, wide enough for Act.a and, in
        # the narrower nMOS band, the area Act.d; the diodes Act.b inside
        set tw [snapup [expr {max([get act_w], [get act_area] / [val wn])}]]
        set e [snap [expr {[val side] + $tw + [get act_s]}]]
        set need [expr {2 * $e + [get cnt_w] + 2 * [get cnt_diff_enc]}]
        set sites [expr {int(ceil($need / [val site_w] - 1e-6))}]
        set W [expr {$sites * [val site_w]}]
        if {$W - 2 * $e > [get tgo_s]} {
            error "antenna: diodes wider than TGO.e would leave a ThickGateOx gap"
        }
        frame $W
        foreach {layer y0 y1} [list hvndiff [val yn0] [val yn1] hvpdiff [val yp0] [val yp1]] {
            rect $layer [val side] $y0 [expr {[val side] + $tw}] $y1
            rect $layer [expr {$W - [val side] - $tw}] $y0 [expr {$W - [val side]}] $y1
        }
        set xc [expr {$W / 2.0}]; set hw [expr {[get cnt_w] / 2.0}]
        set ys {}
        foreach {band diode cont y0 y1} [list n ndiode ndiodec [val yn0] [val yn1] \
                                              p pdiode pdiodec [val yp0] [val yp1]] {
            rect $diode $e $y0 [expr {$W - $e}] $y1
            set cs [contacts $band drn]
            foreach y $cs { rect $cont [expr {$xc - $hw}] [lindex $y 0] [expr {$xc + $hw}] [lindex $y 1] }
            lappend ys [lindex $cs 0 0] [lindex $cs end 1]
        }
        # A: one Metal1 strip over both diodes' contacts (M1.c1 past them)
        set sw [expr {[val strip_w] / 2.0}]
        set ylo [expr {[lindex $ys 0] - [get m1_enc_end]}]
        set yhi [expr {[lindex $ys end] + [get m1_enc_end]}]
        m1 [expr {$xc - $sw}] $ylo [expr {$xc + $sw}] $yhi
        pin A [expr {$xc - $sw}] $ylo [expr {$xc + $sw}] $yhi input signal
        finish "CORE ANTENNACELL"
    }
}
hatsel::register antenna {} ::hatsel::cells::antenna {A VDD VSS} {}
