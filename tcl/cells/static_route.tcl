# Static CMOS family, part 2: routing a candidate row and the search for
# the best one (tcl/cells/static.tcl has the networks, the drawing and the
# cells). Positions: column i is 2i, gate j is 2j+1.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Levels a pad drop (g), an nMOS strip (n) or a pMOS strip (p) passes on
    # its way to a wire on each level: L1/L2 the Metal1 levels; M2/M2h a
    # Metal2 track on the input level / the upper input level (strips reach
    # it, a Via1 on the pad or strip); M2n/M2p a Metal2 track over the nMOS /
    # pMOS drain contacts (strips only; a column with the net in both bands
    # is one strip, which carries the other band). Empty: not possible.
    variable sc_pass {
        L1  {g L1 n L1 p {L1 L2}}   L2  {g {L1 L2} n {L1 L2} p L2}
        M2  {g M2 n M2 p {L1 L2 M2}} M2h {g {L1 L2 M2h} n {L1 L2 M2h} p {L1 L2 M2h}}
        M2n {g {} n M2n p {L1 L2}}  M2p {g {} n {L1 L2} p M2p}
    }
    # What net ITEMS on LEVEL occupy: {level a b} intervals; and where pads
    # and strips attach: {pos what} pairs.
    # A pin pad must stay free of Vias (the LEF pin is the Metal1 around
    # them): an input (PIN 1) on M2 gets an upper pad on its first gate for
    # its pin, one on M2h a lower pad.
    proc sc_occ {items level {pin 0}} {
        variable sc_pass
        set occ {}; set att {}; set n [llength $items]
        set pass [dict get $sc_pass $level]
        set prev ""
        for {set k 0} {$k < $n} {incr k} {
            lassign [lindex $items $k] p0 p1 what
            if {$what eq "g"} {
                set ps [lsort -unique [list [expr {$k > 0 || $n == 1 ? $p0 : $p1}] [expr {$k < $n - 1 ? $p1 : $p0}]]]
                foreach q $ps { lappend att [list $q g]; foreach l [dict get $pass g] { lappend occ [list $l $q $q] } }
                if {$pin && $level eq "M2" && $k == 0} { lappend occ [list L1 $p0 $p0] [list L2 $p0 $p0] }
                set left [lindex $ps 0]; set right [lindex $ps end]
            } else {
                foreach b $what {
                    lappend att [list $p0 $b]
                    foreach l [dict get $pass $b] { lappend occ [list $l $p0 $p0] }
                }
                set left $p0; set right $p0
            }
            if {$prev ne ""} { lappend occ [list $level $prev $left] }
            set prev $right
        }
        return [list $occ $att]
    }
    # Levels for every net that needs a wire; "" if none fits. Returns
    # {cost plan}: cost {m2 wirelength}, plan {net level ...}.
    # An input's pin is its first pad: no other net's Metal2 on the input
    # level may cover it (the router lands a Via1 there).
    proc sc_route {items inputs} {
        set nets {}
        dict for {x l} $items {
            if {[llength $l] > 1 || [llength [lindex $l 0 2]] > 1} { lappend nets $x }
        }
        set best ""
        sc_assign $items $nets {} {} best $inputs
        return $best
    }
    proc sc_assign {items nets plan occ bestVar inputs} {
        upvar 1 $bestVar best
        if {![llength $nets]} {
            foreach x $inputs {
                set lv [expr {[dict exists $plan $x] ? [dict get $plan $x] : "L1"}]
                set q [lindex [lsearch -inline -index 1 [lindex [sc_occ [dict get $items $x] $lv] 1] g] 0]
                foreach o $occ {
                    lassign $o l a b y
                    if {$l eq "M2" && $y ne $x && $a <= $q && $q <= $b} return
                }
            }
            set m2 0; set len 0
            foreach {x l} $plan { if {[string match M2* $l]} { incr m2 } }
            foreach o $occ { incr len [expr {[lindex $o 2] - [lindex $o 1]}] }
            if {$best eq "" || [sc_less [list $m2 $len] [lindex $best 0]]} { set best [list [list $m2 $len] $plan] }
            return
        }
        set x [lindex $nets 0]; set its [dict get $items $x]
        variable sc_pass
        foreach level {L1 L2 M2 M2h M2n M2p} {
            # a level some attachment cannot reach is out
            if {![sc_fits $its $level]} continue
            set mine [lmap o [lindex [sc_occ $its $level [expr {$x in $inputs}]] 0] {concat $o [list $x]}]
            set ok 1
            foreach a $mine {
                foreach b $occ {
                    if {[lindex $a 0] eq [lindex $b 0] && [lindex $a 1] <= [lindex $b 2] && [lindex $b 1] <= [lindex $a 2]} { set ok 0; break }
                }
                if {!$ok} break
            }
            if {$ok} { sc_assign $items [lrange $nets 1 end] [concat $plan [list $x $level]] [concat $occ $mine] best $inputs }
        }
    }
    proc sc_fits {its level} {
        variable sc_pass
        foreach it $its {
            set what [lindex $it 2]
            foreach b $what {
                if {[dict get $sc_pass $level $b] eq ""} { return 0 }
                if {($level eq "M2n" && $b eq "p" || $level eq "M2p" && $b eq "n") && [llength $what] < 2} { return 0 }
            }
        }
        return 1
    }
    proc sc_mid {ys} { expr {([lindex $ys 0 0] + [lindex $ys end 1]) / 2.0} }
    proc sc_less {a b} {
        foreach x $a y $b { if {$x < $y} { return 1 }; if {$x > $y} { return 0 } }
        return 0
    }

    # The best row for STAGES at DRIVE: {order ntrail ptrail nkinds pkinds plan}.
    proc sc_search {stages drive} {
        lassign [sc_bands $stages $drive] ne pe
        set signals [lmap st $stages {lindex $st 0}]
        set out [lindex $signals end]
        set gates [lmap e $ne {lindex $e 0}]
        # without a diffusion break first; with one if nothing routes
        foreach brk {{} -} {
            set best [sc_pick $ne $pe [lsort [concat $gates $brk]] $signals $out]
            if {$best ne ""} { return $best }
        }
        error "static: no routable row for $stages"
    }
    proc sc_pick {ne pe gates signals out} {
        set cands {}
        foreach order [sc_perms $gates] {
            if {[lindex $order 0] eq "-" || [lindex $order end] eq "-"} continue
            set pts [sc_trails $pe $order]
            if {![llength $pts]} continue
            foreach nt [sc_trails $ne $order] {
                set nk [sc_kinds $nt $signals $order]
                foreach pt $pts {
                    set pk [sc_kinds $pt $signals $order]
                    set oc 0
                    foreach a $nt b $pt ka $nk kb $pk { incr oc [expr {($a eq $out && $ka eq "c") + ($b eq $out && $kb eq "c")}] }
                    lappend cands [list [sc_sites $nk $pk $order] $oc $order $nt $pt $nk $pk]
                }
            }
        }
        set best ""
        foreach c [lsort -integer -index 1 [lsort -integer -index 0 $cands]] {
            lassign $c sites oc order nt pt nk pk
            if {$best ne "" && $sites > [lindex $best 0 0]} break
            set r [sc_route [sc_items $order $nt $pt $nk $pk] [lsearch -all -inline -not -regexp [lsort -unique $order] "^-\$|^([join $signals |])\$"]]
            if {$r eq ""} continue
            set cost [list $sites {*}[lindex $r 0 0] $oc [lindex $r 0 1]]
            if {$best eq "" || [sc_less $cost [lindex $best 0]]} {
                set best [list $cost [list $order $nt $pt $nk $pk [lindex $r 1]]]
            }
        }
        return [lindex $best 1]
    }

}
