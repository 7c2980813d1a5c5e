# Decoupling capacitors: hs33_decap_N, N sites wide (the drive is the
# width), one thick-oxide nMOS and one pMOS as MOS capacitors between VDD
# and VSS: the nMOS gate on VDD over a channel on VSS, the pMOS gate on
# VSS over a channel on VDD, as the kit's sg13g2_decap_4/8 tie theirs
# (cdl/hs33_decap_*.cdl). The gate is one split poly line as long as the
# cell allows (end columns as every cell's, for abutment), so nearly all the
# area between the contact columns is gate oxide. For the filler step;
# never picked by synthesis (no function).
# Each gate half is contacted on its own input level and runs over Metal1
# to the contact column on the far side, which carries the other rail:
# the nMOS half (lower level) right to the VDD strip, the pMOS half (upper
# level) left to the VSS strip.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    proc decap {drive} {
        set L [snap [expr {$drive * [val site_w] - 2 * ([val side] + [val sd_end])}]]
        if {$L < [val gate_l]} { error "decap: $drive sites leave no room for a gate" }
        columns [list {c VSS c VDD} [list VDD VSS $L] {c VSS c VDD}]
        set lo [val y_in]; set hi [val y_in_hi]; set h [expr {[get m1_w] / 2.0}]
        pad 0 $lo
        hwire $lo [gx 0] [cx 1]
        # down from the pMOS contacts' strip, up from the nMOS contacts' strip
        set top [lindex [dict get $::hatsel::draw::geo strip,1,p] 0]
        set bot [lindex [dict get $::hatsel::draw::geo strip,0,n] 1]
        m1 [expr {[cx 1] - $h}] [expr {$lo - $h}] [expr {[cx 1] + $h}] $top
        pad 0 $hi
        hwire $hi [gx 0] [cx 0]
        m1 [expr {[cx 0] - $h}] $bot [expr {[cx 0] + $h}] [expr {$hi + $h}]
        finish "CORE SPACER"
    }
}
hatsel::register decap {4 8} ::hatsel::cells::decap {VDD VSS} {}
