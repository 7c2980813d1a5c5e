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
                # (a run of gates attaches at its end: the pad goes there)
                if {$pin && $level eq "M2" && $k == 0} {
                    foreach q [lsort -unique [list $p0 [lindex $ps 0]]] { lappend occ [list L1 $q $q] [list L2 $q $q] }
                }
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
    # Every pin must keep a Via1 landing the router can use (sc_pins_ok).
    proc sc_route {items inputs out} {
        set nets {}
        dict for {x l} $items {
            if {[llength $l] > 1 || [llength [lindex $l 0 2]] > 1} { lappend nets $x }
        }
        set best ""
        sc_assign $items $nets {} {} best $inputs $out
        return $best
    }
    proc sc_assign {items nets plan occ bestVar inputs out} {
        upvar 1 $bestVar best
        if {![llength $nets]} {
            if {![sc_pins_ok $items $plan $occ $inputs $out]} return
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
            if {$ok} { sc_assign $items [lrange $nets 1 end] [concat $plan [list $x $level]] [concat $occ $mine] best $inputs $out }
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
            set r [sc_route [sc_items $order $nt $pt $nk $pk] [lsearch -all -inline -not -regexp [lsort -unique $order] "^-\$|^([join $signals |])\$"] $out]
            if {$r eq ""} continue
            set cost [list $sites {*}[lindex $r 0 0] $oc [lindex $r 0 1]]
            if {$best eq "" || [sc_less $cost [lindex $best 0]]} {
                set best [list $cost [list $order $nt $pt $nk $pk [lindex $r 1]]]
            }
        }
        return [lindex $best 1]
    }


    # ---- pin access (OpenROAD's detailed router, DRT-0073): the router
    # reaches a Metal1 pin by a Via1 from Metal2, so each pin needs one spot
    # where the Via1's Metal1 landing (V1.a + 2 V1.c1 long) lies on the pin
    # and its Metal2 landing (M2.a) keeps M2.b from every Metal2 wire of the
    # cell there. The pin's own net counts too: the LEF writes all but the
    # labelled shape as obstruction (lef write -pinonly).
    proc sc_m2y {} {
        dict create M2n [sc_mid [contacts n drn]] M2 [val y_in] M2h [val y_in_hi] M2p [sc_mid [contacts p drn]]
    }
    proc sc_via_ok {occ q y lo hi} {
        set h [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        if {$y - $h < $lo - 1e-6 || $y + $h > $hi + 1e-6} { return 0 }
        set ys [sc_m2y]
        foreach o $occ {
            lassign $o l a b
            if {[string match M2* $l] && $a <= $q && $q <= $b && abs($y - [dict get $ys $l]) < [get m2_w] + [get m2_s] - 1e-6} { return 0 }
        }
        return 1
    }
    # An input's pin: a pad on one of its gates, the upper one (y_in_hi) on
    # the first gate when the net runs on the input level M2 (sc_occ keeps
    # Metal1 free there), else a pad on the input level on the first gate
    # where a Via1 lands (every gate of the net can carry one). Returns the
    # position or "".
    proc sc_pin_at {items plan occ x} {
        set level [expr {[dict exists $plan $x] ? [dict get $plan $x] : "L1"}]
        set qs [lmap a [lindex [sc_occ [dict get $items $x] $level] 1] {expr {[lindex $a 1] eq "g" ? [lindex $a 0] : [continue]}}]
        if {$level eq "M2"} { set qs [lrange $qs 0 0] }
        set y [expr {$level eq "M2" ? [val y_in_hi] : [val y_in]}]
        set h [expr {[val pad_h] / 2.0}]
        foreach q $qs {
            if {[sc_via_ok $occ $q $y [expr {$y - $h}] [expr {$y + $h}]]} { return $q }
        }
        return ""
    }
    # The output strips of a net on LEVEL, as static draws them: {q lo hi}
    # each, the pin part only (a strip with the net's own Via1 keeps the
    # longer side of it).
    proc sc_out_strips {its level m2} {
        set ys [sc_m2y]
        set nd [contacts n drn]; set pd [contacts p drn]
        set e [get m1_enc_end]
        set nlo [expr {[lindex $nd 0 0] - $e}]; set nhi [expr {[lindex $nd end 1] + $e}]
        set plo [expr {[lindex $pd 0 0] - $e}]; set phi [expr {[lindex $pd end 1] + $e}]
        set l [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        set lv [dict create L1 [list [val y_bar0] [val y_bar1]] L2 [list [expr {[val y_bar1] + [get m1_s]}] [expr {[val y_bar1] + [get m1_s] + [get m1_w]}]]]
        set out {}
        foreach a [lindex [sc_occ $its $level] 1] {
            lassign $a q what
            if {$what eq "g"} continue
            set both [expr {[lsearch -exact [lindex [sc_occ $its $level] 1] [list $q [expr {$what eq "n" ? "p" : "n"}]]] >= 0}]
            if {$both && $what eq "p"} continue
            if {$both} {
                set lo $nlo; set hi $phi
            } else {
                lassign [expr {$what eq "n" ? [list $nlo $nhi] : [list $plo $phi]}] lo hi
                if {$level in {L1 L2}} {
                    set y [lindex [dict get $lv $level] [expr {$what eq "n" ? 1 : 0}]]
                } elseif {$level in {M2 M2h}} {
                    set y [expr {[dict get $ys $level] + ($what eq "n" ? $l : -$l)}]
                } else { set y [expr {$lo + [snapup [expr {[get m1_area] / [val strip_w]}]]}] }
                set lo [expr {min($lo, $y)}]; set hi [expr {max($hi, $y)}]
            }
            if {$m2 && ($level in {M2 M2h} || $level eq "M2$what" || ($both && $level eq "M2p"))} {
                set yv [dict get $ys $level]; set c [expr {[get v1_cut] / 2.0}]
                if {$hi - $yv > $yv - $lo} { set lo [expr {$yv + $c}] } else { set hi [expr {$yv - $c}] }
            }
            lappend out [list $q $lo $hi]
        }
        return $out
    }
    # Metal1 track heights of a strip where a Via1 fits.
    proc sc_strip_vias {occ st} {
        lassign $st q lo hi
        set p [val m1_pitch]; set ok {}
        for {set k [expr {int(ceil($lo / $p))}]} {$k * $p <= $hi} {incr k} {
            if {[sc_via_ok $occ $q [expr {$k * $p}] $lo $hi]} { lappend ok [expr {$k * $p}] }
        }
        return $ok
    }
    proc sc_pins_ok {items plan occ inputs out} {
        foreach x $inputs {
            if {[sc_pin_at $items $plan $occ $x] eq ""} { return 0 }
        }
        return [expr {[llength [sc_out_ok $items $plan $occ $out]] > 0}]
    }
    # The occupation of a whole plan (what sc_assign builds net by net).
    proc sc_plan_occ {items plan inputs} {
        set occ {}
        foreach {x level} $plan {
            foreach o [lindex [sc_occ [dict get $items $x] $level [expr {$x in $inputs}]] 0] { lappend occ [concat $o [list $x]] }
        }
        return $occ
    }
    # Columns of the output's strips that keep a Via1 landing.
    proc sc_out_ok {items plan occ out} {
        set lv [expr {[dict exists $plan $out] ? [dict get $plan $out] : "M2"}]
        set ok {}
        foreach st [sc_out_strips [dict get $items $out] $lv [expr {[string match M2* $lv] && [dict exists $plan $out]}]] {
            if {[llength [sc_strip_vias $occ $st]]} { lappend ok [lindex $st 0] }
        }
        return $ok
    }
}
