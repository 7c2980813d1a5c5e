# Static CMOS family: every cell made of stages whose pull-down is a
# series/parallel nMOS network and whose pull-up is its dual (nand, nor,
# aoi, oai; and/or = the gate and an inverter; xor/xnor = two stages).
#
# A cell is a list of stages {out network}; a network is an input name,
# {s net net ...} (series, the first nearest the stage output) or
# {p net net ...} (parallel). The generator
#   1. turns the networks into one transistor graph per band (nMOS, pMOS);
#      drive N puts N copies of the last stage in parallel (N fingers per
#      device, each copy its own stack nodes);
#   2. tries every order of the gates along the row and keeps the orders for
#      which both bands are one unbroken diffusion strip (an Euler trail
#      whose k-th device is gated by the k-th gate);
#   3. routes each candidate: a net on several columns or gates gets a
#      horizontal Metal1 wire on level L1 (the template's output bar) or L2
#      (M1.b above it, M1.b below the pMOS drain strips), reached by
#      vertical strips from the drain contacts and by pads on the gates; an
#      input that only joins gates may take one Metal2 track on the input
#      level instead; runs of one input on neighbouring gates share a poly
#      bar, which also carries a net under a crossing strip;
#   4. keeps the fewest sites, then the fewest Metal2 nets, the fewest drain
#      contacts on the output (its self-load), the shortest wires.
# Positions: column i is 2i, gate j is 2j+1; a wire on a level occupies the
# positions it spans, a strip or pad drop the levels it passes. Neighbouring
# positions keep M1.b by the template's design (pad_w, strip_w).
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}
    variable sc_k 0
    variable sc_specs [dict create]

    # Edges {gate a b tag} of network E between nodes TOP and BOT; stack
    # nodes are named PFX<k>, TAG says which stage copy owns them.
    proc sc_net {e top bot pfx tag} {
        variable sc_k
        if {[llength $e] == 1} { return [list [list $e $top $bot $tag]] }
        set parts [lrange $e 1 end]; set out {}
        switch -- [lindex $e 0] {
            p { foreach x $parts { lappend out {*}[sc_net $x $top $bot $pfx $tag] } }
            s {
                set a $top; set n [llength $parts]
                for {set i 0} {$i < $n} {incr i} {
                    set b [expr {$i == $n - 1 ? $bot : "$pfx[incr sc_k]"}]
                    lappend out {*}[sc_net [lindex $parts $i] $a $b $pfx $tag]
                    set a $b
                }
            }
            default { error "static: network '$e' is not a name, {s ...} or {p ...}" }
        }
        return $out
    }
    proc sc_dual {e} {
        if {[llength $e] == 1} { return $e }
        set op [expr {[lindex $e 0] eq "s" ? "p" : "s"}]
        return [list $op {*}[lmap x [lrange $e 1 end] {sc_dual $x}]]
    }
    # Both bands' edges: nMOS between the output and VSS, pMOS VDD to output.
    proc sc_bands {stages drive} {
        variable sc_k; set sc_k 0
        set n {}; set p {}; set last [expr {[llength $stages] - 1}]
        set s 0
        foreach st $stages {
            lassign $st out e
            for {set c 0} {$c < ($s == $last ? $drive : 1)} {incr c} {
                lappend n {*}[sc_net $e $out VSS n$s.$c. [list $s $c]]
                lappend p {*}[sc_net [sc_dual $e] VDD $out p$s.$c. [list $s $c]]
            }
            incr s
        }
        return [list $n $p]
    }

    # Distinct orders of a sorted multiset.
    proc sc_perms {items} {
        if {[llength $items] <= 1} { return [list $items] }
        set out {}; set prev ""
        for {set i 0} {$i < [llength $items]} {incr i} {
            set x [lindex $items $i]
            if {$i > 0 && $x eq $prev} continue
            set prev $x
            foreach r [sc_perms [lreplace $items $i $i]] { lappend out [linsert $r 0 $x] }
        }
        return $out
    }

    # Every trail (node list) using each edge once, the k-th edge gated by
    # ORDER(k). Copies of a stage are interchangeable: an untouched copy is
    # only entered if every lower copy is in use (no mirror duplicates).
    proc sc_trails {edges order} {
        set found [dict create]
        sc_dfs $edges $order {} [lrepeat [llength $edges] 0] {} found
        return [dict keys $found]
    }
    proc sc_dfs {edges order trail used touched foundVar} {
        upvar 1 $foundVar found
        set pos [expr {max(0, [llength $trail] - 1)}]
        if {$pos == [llength $order]} { dict set found $trail 1; return }
        set g [lindex $order $pos]; set node [lindex $trail end]
        if {$g eq "-"} {
            # a diffusion break: the trail goes on from any node still in use
            set k -1; set nodes {}
            foreach e $edges { if {![lindex $used [incr k]]} { lappend nodes [lindex $e 1] [lindex $e 2] } }
            foreach x [lsort -unique $nodes] { sc_dfs $edges $order [concat $trail [list $x]] $used $touched found }
            return
        }
        set k -1
        foreach e $edges {
            incr k
            lassign $e lab a b tag
            if {[lindex $used $k] || $lab ne $g} continue
            lassign $tag s c
            if {$tag ni $touched && $c > 0 && [list $s [expr {$c - 1}]] ni $touched} continue
            set t2 [expr {$tag in $touched ? $touched : [concat $touched [list $tag]]}]
            foreach {from to} [list $a $b $b $a] {
                if {$trail ne "" && $from ne $node} continue
                set tr [expr {$trail eq "" ? [list $from $to] : [concat $trail [list $to]]}]
                sc_dfs $edges $order $tr [lreplace $used $k $k 1] $t2 found
            }
        }
    }

    # Column kinds of a trail: c (contacted) unless a stack node met once
    # inside the row (its two devices on either side), which stays u.
    proc sc_kinds {trail signals order} {
        set cnt [dict create]
        foreach x $trail { dict incr cnt $x }
        set last [expr {[llength $trail] - 1}]; set out {}; set i 0
        foreach x $trail {
            set brk [expr {[lindex $order [expr {$i - 1}]] eq "-" || [lindex $order $i] eq "-"}]
            lappend out [expr {$x in {VDD VSS} || $x in $signals || $i == 0 || $i == $last || $brk || [dict get $cnt $x] > 1 ? "c" : "u"}]
            incr i
        }
        return $out
    }
    # Sites of a row (the sum tcl/draw.tcl's columns makes).
    proc sc_sites {nk pk order} {
        set last [expr {[llength $nk] - 1}]
        set w [expr {2 * [val side]}]
        # a break is Act.b between its columns' diffusion ends (draw.tcl)
        set gl [expr {max(0, [get act_s] - 2 * ([val sd_inner] / 2.0 - [get cnt_w] / 2.0 - [get cnt_diff_enc]))}]
        foreach g $order { set w [expr {$w + ($g eq "-" ? $gl : [val gate_l])}] }
        for {set i 0} {$i <= $last} {incr i} {
            if {$i == 0 || $i == $last} { set w [expr {$w + [val sd_end]}] } elseif {"c" in [list [lindex $nk $i] [lindex $pk $i]]} {
                set w [expr {$w + [val sd_inner]}]
            } else { set w [expr {$w + [val sd_stack]}] }
        }
        return [expr {int(ceil($w / [val site_w] - 1e-6))}]
    }

    # Runs of one input on neighbouring gates: {net j0 j1}.
    proc sc_groups {order} {
        set out {}; set j 0
        foreach g $order {
            if {$g eq "-"} { incr j; continue }
            if {[llength $out] && [lindex $out end 0] eq $g && [lindex $out end 2] == $j - 1} {
                lset out end 2 $j
            } else { lappend out [list $g $j $j] }
            incr j
        }
        return $out
    }
    # Items of every net, by position: {pos0 pos1 what} with what a list of
    # bands (a column) or "g" (a gate run).
    proc sc_items {order ntr ptr nk pk} {
        set items [dict create]
        for {set i 0} {$i < [llength $ntr]} {incr i} {
            set bands [dict create]
            foreach b {n p} tr [list $ntr $ptr] k [list $nk $pk] {
                set x [lindex $tr $i]
                if {[lindex $k $i] eq "c" && $x ni {VDD VSS}} { dict lappend bands $x $b }
            }
            dict for {x bs} $bands { dict lappend items $x [list [expr {2 * $i}] [expr {2 * $i}] $bs] }
        }
        foreach gr [sc_groups $order] {
            lassign $gr x j0 j1
            dict lappend items $x [list [expr {2 * $j0 + 1}] [expr {2 * $j1 + 1}] g]
        }
        dict for {x l} $items { dict set items $x [lsort -integer -index 0 $l] }
        return $items
    }
    # Draw cell FUNC at DRIVE (its stages from the spec table); PINS names
    # the inputs and the output for their labels.
    proc static {func drive} {
        variable sc_specs
        lassign [dict get $sc_specs $func] stages pins
        lassign [sc_search $stages $drive] order nt pt nk pk plan
        set out [lindex $stages end 0]
        set slots {}
        foreach a $nt b $pt ka $nk kb $pk g [concat $order {{}}] {
            lappend slots [list $ka $a $kb $b]
            if {$g ne ""} { lappend slots [list $g $g] }
        }
        columns $slots
        foreach gr [sc_groups $order] { polybar [lindex $gr 1] [lindex $gr 2] }
        set lev [dict create L1 [list [val y_bar0] [val y_bar1]]]
        dict set lev L2 [list [expr {[val y_bar1] + [get m1_s]}] [expr {[val y_bar1] + [get m1_s] + [get m1_w]}]]
        if {[lindex [dict get $lev L2] 1] + [get m1_s] > [lindex [contacts p drn] 0 0] - [get m1_enc_end] + 1e-6} {
            error "static: no room for level L2 below the pMOS drain strips (M1.b)"
        }
        foreach {k y} [list M2 [val y_in] M2h [val y_in_hi] \
                M2n [sc_mid [contacts n drn]] M2p [sc_mid [contacts p drn]]] {
            dict set lev $k [list $y $y]
        }
        # Via1 landing half-length (V1.a/2 + V1.c1): strips reach past a via
        set l [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        set items [sc_items $order $nt $pt $nk $pk]
        # the output's pin goes on a strip the router can reach (sc_out_ok)
        set inputs [lsearch -all -inline -not -regexp [lsort -unique $order] "^-\$|^([join [lmap st $stages {lindex $st 0}] |])\$"]
        set occ [sc_plan_occ $items $plan $inputs]
        set okq [sc_out_ok $items $plan $occ $out]
        dict for {x its} $items {
            set level [expr {[dict exists $plan $x] ? [dict get $plan $x] : "M2"}]
            set m2 [expr {[string match M2* $level] && [dict exists $plan $x]}]
            lassign [dict get $lev $level] ylo yhi
            lassign [sc_occ $its $level] - att
            set pinrect ""; set xs {}; set vias {}
            set pinq [expr {$x in $pins ? [sc_pin_at $items $plan $occ $x] : ""}]
            foreach a $att {
                lassign $a q what
                if {$what eq "g"} {
                    set j [expr {($q - 1) / 2}]
                    set r [pad $j [expr {$level eq "M2h" ? $ylo : ""}]]
                    if {$pinrect eq "" && $q eq $pinq} {
                        set pinrect [expr {!$m2 ? $r : ($level eq "M2h" ? [pad $j] : [pad $j [val y_in_hi]])}]
                    }
                    if {$m2} { via1 [gx $j] $ylo } elseif {![string match M2* $level]} { m1 [lindex $r 0] [lindex $r 1] [lindex $r 2] $yhi }
                    lappend xs [list $q [gx $j] [lindex $r 0] [lindex $r 2]]
                    continue
                }
                set i [expr {$q / 2}]
                set both [expr {[lsearch -exact $att [list $q [expr {$what eq "n" ? "p" : "n"}]]] >= 0}]
                if {$both && $what eq "n"} {
                    # both bands on one column: one strip
                    set r [strip_to $i n [lindex [dict get $::hatsel::draw::geo strip,$i,p] 1]]
                } elseif {$both} { set r [strip_to $i p [lindex [dict get $::hatsel::draw::geo strip,$i,p] 1]]
                } elseif {$level in {L1 L2}} {
                    set r [expr {$what eq "n" ? [strip_to $i n $yhi] : [strip_to $i p $ylo]}]
                } else {
                    # on M2n the drain strip alone is below M1.d: lengthen it
                    set lo [lindex [dict get $::hatsel::draw::geo strip,$i,$what] 0]
                    set r [strip_to $i $what [expr {$level in {M2 M2h} ? ($what eq "n" ? $ylo + $l : $ylo - $l) : $lo + [snapup [expr {[get m1_area] / [val strip_w]}]]}]]
                }
                if {$m2 && ($level in {M2 M2h} || $level eq "M2$what")} { via1 [cx $i] $ylo; lappend vias [cx $i] }
                if {$x eq $out && $q in $okq && ($pinrect eq "" || [lindex $r 3] - [lindex $r 1] > [lindex $pinrect 3] - [lindex $pinrect 1])} { set pinrect $r }
                lappend xs [list $q [cx $i] [lindex $r 0] [lindex $r 2]]
            }
            # horizontal pieces between attachments (a gate run bridges itself)
            for {set k 0} {$k < [llength $its] - 1} {incr k} {
                set a [lsearch -inline -integer -index 0 $xs [lindex $its $k 1]]
                set b [lsearch -inline -integer -index 0 $xs [lindex $its [expr {$k + 1}] 0]]
                if {$m2} {
                    m2path [list [lindex $a 1] $ylo [lindex $b 1] $ylo]
                } else { m1 [lindex $a 2] $ylo [lindex $b 3] $yhi }
            }
            # an output pin strip with a Via on it: the longer side of the Via
            lassign $pinrect x0 y0 x1 y1
            if {$x eq $out && [lsearch -real $vias [expr {($x0 + $x1) / 2.0}]] >= 0} {
                set c [expr {[get v1_cut] / 2.0}]
                set pinrect [expr {$y1 - $ylo > $ylo - $y0 ? [list $x0 [expr {$ylo + $c}] $x1 $y1] : [list $x0 $y0 $x1 [expr {$ylo - $c}]]}]
            }
            if {$pinrect ne ""} {
                pin $x {*}$pinrect [expr {$x eq $out ? "output" : "input"}] signal
            }
        }
        finish CORE
    }
}

# The family's cells: func drives inputs output function stages. Series
# lists put their first device nearest the stage output (the CDLs follow).
foreach {func drives ins out fn stages} {
    nand2 {1 2 4} {A B}      Y !(A&B)          {{Y {s A B}}}
    nand3 {1}     {A B C}    Y !(A&B&C)        {{Y {s A B C}}}
    nor2  {1 2 4} {A B}      Y !(A|B)          {{Y {p A B}}}
    nor3  {1}     {A B C}    Y !(A|B|C)        {{Y {p A B C}}}
    and2  {1}     {A B}      X (A&B)           {{n1 {s A B}} {X n1}}
    or2   {1}     {A B}      X (A|B)           {{n1 {p A B}} {X n1}}
    xor2  {1}     {A B}      X (A^B)           {{n1 {p B A}} {X {p {s A B} n1}}}
    xnor2 {1}     {A B}      Y !(A^B)          {{n1 {s B A}} {Y {s n1 {p A B}}}}
    a21oi {1}     {A1 A2 B1} Y !((A1&A2)|B1)   {{Y {p {s A1 A2} B1}}}
    o21ai {1}     {A1 A2 B1} Y !((A1|A2)&B1)   {{Y {s B1 {p A1 A2}}}}
} {
    dict set hatsel::cells::sc_specs $func [list $stages $ins]
    proc ::hatsel::cells::$func {drive} "::hatsel::cells::static $func \$drive"
    hatsel::register $func $drives ::hatsel::cells::$func [concat $ins $out VDD VSS] [list $out $fn]
}
