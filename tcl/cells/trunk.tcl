# Trunk router for the flip-flop rows (hs33_lrff19, hs33_tcff21, hs33_dfrbp_1).
#
# Each net that the cell's own Metal1 does not close gets one horizontal
# Metal3 trunk; every terminal of the net drops to it through a Via1, a
# vertical Metal2 stub and a Via2. Terminals:
#   {g J lo|hi}  the pad of gate J on the lower / upper input level
#   {s I n|p}    the drain strip of column I in the n / p band
#   {s I j}      a column whose n and p strips are joined (drawn here)
# A fourth word "down" or "up" keeps the stub on that side of the
# terminal (e.g. clear of a pin pad on the same gate).
# Metal2 stubs sit at gate and column centres only, which lie at least
# M2.a + M2.b apart; so two stubs can only meet at one x (the n and p strip
# of a column, the two pads of a split gate), and the track search keeps
# those apart. Trunks are M3.a wide at a pitch that keeps M3.b from the
# Via2 landings of the next track (V2.c1 along y); trunks of two nets on one
# track keep M3.b end to end. Every value below comes from the rules table
# or the template.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Half-height of a via landing along its long side (Via1: V1.a/2 +
    # V1.c1; Via2: the cut with its landing V2.c1), both on Metal2.
    proc trunk_l1 {} { expr {[get v1_w] / 2.0 + [get v1_enc_end]} }
    proc trunk_l2 {} { expr {[get v2_cut] / 2.0 + [get v2_enc_end]} }

    # Track heights: the lowest keeps its Via2 landing inside the Metal2
    # band (wire centres m2_ylo..m2_yhi), the pitch keeps M3.b between a
    # trunk and the landing of the next; as many as fit.
    proc trunk_tracks {} {
        set l2 [trunk_l2]
        set lo [expr {[val m2_ylo] - [get m2_w] / 2.0 + $l2}]
        set hi [expr {[val m2_yhi] + [get m2_w] / 2.0 - $l2}]
        set pitch [snapup [expr {$l2 + [get m3_s] + [get m3_w] / 2.0}]]
        set out {}
        for {set y [snapup $lo]} {$y <= $hi + 1e-6} {set y [snap [expr {$y + $pitch}]]} { lappend out $y }
        return $out
    }

    # x and Via1 height of terminal T. Strips: at the centre of the band's
    # contacts; a joined column offers both heights (the nearer is used).
    proc trunk_term {t} {
        lassign $t kind i where
        if {$kind eq "g"} {
            return [list [gx $i] [list [expr {$where eq "hi" ? [val y_in_hi] : [val y_in]}]]]
        }
        set ys {}
        foreach band [expr {$where eq "j" ? {n p} : [list $where]}] {
            set c [contacts $band drn]
            lappend ys [snap [expr {([lindex $c 0 0] + [lindex $c end 1]) / 2.0}]]
        }
        return [list [cx $i] $ys]
    }

    # Metal2 stub of a terminal at heights YS meeting track Y: {x ylo yhi yv}
    # (yv the Via1 height). Stubs shorter than M2.d / M2.a are lengthened
    # past the track, away from the terminal (towards it at the band's edge).
    proc trunk_stub {x ys y} {
        set best ""
        foreach yv $ys { if {$best eq "" || abs($yv - $y) < abs($best - $y)} { set best $yv } }
        set l1 [trunk_l1]; set l2 [trunk_l2]
        set lo [expr {min($best - $l1, $y - $l2)}]
        set hi [expr {max($best + $l1, $y + $l2)}]
        set need [expr {[get m2_area] / [get m2_w]}]
        if {$hi - $lo < $need} {
            if {$y >= $best} { set hi [expr {$lo + $need}] } else { set lo [expr {$hi - $need}] }
        }
        # ... but never out of the Metal2 band (the power grid's landings)
        set b0 [expr {[val m2_ylo] - [get m2_w] / 2.0}]
        set b1 [expr {[val m2_yhi] + [get m2_w] / 2.0}]
        if {$lo < $b0} { set hi [expr {$hi + $b0 - $lo}]; set lo $b0 }
        if {$hi > $b1} { set lo [expr {$lo - ($hi - $b1)}]; set hi $b1 }
        return [list $x [snap $lo] [snap $hi] $best]
    }

    # Draw the trunks of NETS (dict net -> list of terminals). KEEP lists
    # pin access spots {x y} (trunk_pin_spot): no stub comes within M2.b of
    # a Via1 landing there, so the detailed router can reach the pin
    # (OpenROAD DRT-0073). Returns the dict net -> track height. Error when
    # no assignment exists.
    proc trunks {nets {keep {}}} {
        set tracks [trunk_tracks]
        set info {}
        dict for {net ts} $nets {
            set xs {}
            foreach t $ts { lappend xs [lindex [trunk_term $t] 0] }
            dict set info $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        # widest nets first: they constrain the most
        set order [lsort -command [list apply {{info a b} {
            lassign [dict get $info $a] a0 a1; lassign [dict get $info $b] b0 b1
            expr {($b1 - $b0) > ($a1 - $a0) ? 1 : (($b1 - $b0) < ($a1 - $a0) ? -1 : [string compare $a $b])}
        }} $info] [dict keys $nets]]
        variable trunk_best ""
        trunk_search $nets $info $tracks $order {} $keep
        if {$trunk_best eq ""} { error "trunks: no track assignment for [join $order {, }] on [llength $tracks] tracks" }
        # draw
        set h3 [expr {[get m3_w] / 2.0}]
        set need3 [expr {[get m3_area] / [get m3_w]}]
        dict for {net y} $trunk_best {
            lassign [dict get $info $net] x0 x1
            set x0 [expr {$x0 - $h3}]; set x1 [expr {$x1 + $h3}]
            if {$x1 - $x0 < $need3} { set x1 [expr {$x0 + $need3}] }
            rect metal3 $x0 [expr {$y - $h3}] $x1 [expr {$y + $h3}]
            foreach t [dict get $nets $net] {
                lassign [trunk_term $t] x ys
                lassign [trunk_stub $x $ys $y] sx lo hi yv
                if {[lindex $t 2] eq "j"} { vjoin [lindex $t 1] }
                if {[lindex $t 0] eq "s"} { trunk_strip [lindex $t 1] [trunk_band $t $yv] $yv }
                via1 $x $yv
                via2 $x $y
                rect metal2 [expr {$x - [get m2_w] / 2.0}] $lo [expr {$x + [get m2_w] / 2.0}] $hi
            }
        }
        return $trunk_best
    }
    # Pin access spot of the drain strip of column I in BAND (before any
    # trunk is drawn): its x and the Metal1 track nearest the strip's middle
    # where a Via1 landing (V1.a + 2 V1.c1 long) fits on the strip.
    proc trunk_pin_spot {i band} {
        lassign [dict get $::hatsel::draw::geo strip,$i,$band] ylo yhi
        set p [val m1_pitch]; set l1 [trunk_l1]
        set k [expr {round(($ylo + $yhi) / 2.0 / $p)}]
        foreach d {0 -1 1} {
            set y [snap [expr {($k + $d) * $p}]]
            if {$y - $l1 >= $ylo - 1e-6 && $y + $l1 <= $yhi + 1e-6} { return [list [cx $i] $y] }
        }
        error "trunks: no Via1 landing on a Metal1 track of strip $i $band"
    }
    # Strip of column I in BAND reaching the Via1 landing at YV, long
    # enough for M1.d (an n strip grows up, a p strip down, to the middle).
    proc trunk_strip {i band yv} {
        set l1 [trunk_l1]
        strip_to $i $band [expr {$yv - $l1}]
        strip_to $i $band [expr {$yv + $l1}]
        lassign [dict get $::hatsel::draw::geo strip,$i,$band] ylo yhi
        set need [expr {[get m1_area] / [val strip_w]}]
        if {$band eq "n"} {
            strip_to $i n [expr {min($yv - $l1, $ylo) + $need}]
        } else {
            strip_to $i p [expr {max($yv + $l1, $yhi) - $need}]
        }
    }
    proc trunk_band {t yv} {
        if {[lindex $t 2] ne "j"} { return [lindex $t 2] }
        return [expr {$yv < [val height] / 2.0 ? "n" : "p"}]
    }

    # Depth-first track search: per net the tracks in order of stub length,
    # the first complete assignment wins.
    proc trunk_search {nets info tracks order chosen {keep {}}} {
        variable trunk_best
        if {$trunk_best ne ""} return
        if {![llength $order]} { set trunk_best $chosen; return }
        set net [lindex $order 0]
        lassign [dict get $info $net] a0 a1
        set gap [expr {[get m3_w] + [get m3_s]}]
        set cand {}
        foreach y $tracks {
            set len 0
            foreach t [dict get $nets $net] {
                lassign [trunk_term $t] x ys
                lassign [trunk_stub $x $ys $y] sx lo hi
                set len [expr {$len + $hi - $lo}]
            }
            lappend cand [list $y $len]
        }
        foreach c [lsort -real -index 1 $cand] {
            set y [lindex $c 0]
            set ok 1
            # a terminal marked down (up) keeps its stub below (above) it
            foreach t [dict get $nets $net] {
                lassign [trunk_term $t] x ys
                set dir [lindex $t 3]
                if {($dir eq "down" && $y > [lindex $ys 0] + 1e-6) || ($dir eq "up" && $y < [lindex $ys 0] - 1e-6)} { set ok 0 }
            }
            # another net on this track must end M3.b before this one starts
            dict for {n2 y2} $chosen {
                if {$y2 != $y} continue
                lassign [dict get $info $n2] b0 b1
                if {!($a0 - $b1 >= $gap - 1e-6 || $b0 - $a1 >= $gap - 1e-6)} { set ok 0; break }
            }
            if {!$ok} continue
            # stubs at a shared x keep M2.b apart
            foreach t [dict get $nets $net] {
                lassign [trunk_term $t] x ys
                lassign [trunk_stub $x $ys $y] sx lo hi
                dict for {n2 y2} $chosen {
                    foreach t2 [dict get $nets $n2] {
                        lassign [trunk_term $t2] x2 ys2
                        if {abs($x2 - $x) > 1e-6} continue
                        lassign [trunk_stub $x2 $ys2 $y2] sx2 lo2 hi2
                        if {!($lo - $hi2 >= [get m2_s] - 1e-6 || $lo2 - $hi >= [get m2_s] - 1e-6)} { set ok 0; break }
                    }
                    if {!$ok} break
                }
                if {!$ok} break
            }
            if {!$ok} continue
            # stubs keep M2.b from the Via1 landing of every pin access spot
            set kl [expr {[trunk_l1] + [get m2_s] - 1e-6}]
            foreach t [dict get $nets $net] {
                lassign [trunk_term $t] x ys
                lassign [trunk_stub $x $ys $y] sx lo hi
                foreach k $keep {
                    lassign $k kx ky
                    if {abs($kx - $x) < 1e-6 && $hi > $ky - $kl && $lo < $ky + $kl} { set ok 0 }
                }
            }
            if {!$ok} continue
            trunk_search $nets $info $tracks [lrange $order 1 end] [dict merge $chosen [list $net $y]] $keep
        }
    }
}
