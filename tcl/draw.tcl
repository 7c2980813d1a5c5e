# HATSEL drawing primitives: placement of diffusion/gate columns on the
# template and the Metal1 pieces that route them. Every number comes from
# hatsel::tpl (template.tcl) or hatsel::rules (rules.tcl).
namespace eval hatsel::draw {
    namespace path {::hatsel::rules ::hatsel::tpl}
    variable geo   ;# geometry of the cell being drawn

    proc rect {layer x0 y0 x1 y1} {
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        paint $layer
    }
    proc erase_rect {layer x0 y0 x1 y1} {
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        erase $layer
    }

    # Start a fresh cell NAME in memory (any older copy is dropped).
    proc begin {name} {
        variable geo
        set geo [dict create name $name]
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            load $name -silent
            select top cell
            erase *
            cellname delete $name
        }
        cellname create $name
        load $name -silent
        box values 0 0 0 0
    }

    # Lay out diffusion and gates. SLOTS alternates source/drain columns and
    # gates: {sd g sd g ... sd}. A source/drain column is {NKIND NNET PKIND
    # PNET}: kind c = contacted, u = series stack (no contact), w = a stack
    # node kept wide for a Via1 landing, x = no diffusion. A gate is {NNET
    # PNET ?L?}: the same net gives one poly line, two nets a split gate, a
    # net "-" no transistor in that band (its diffusion stops at the
    # contacts either side), {- -} a diffusion break between two contacted
    # columns (no poly); L defaults to the template's gate length. A fifth
    # element {WN WP} narrows the device of that gate in a band to WN / WP
    # ("" = the band's full width): see narrow below.
    # Returns the cell width; geometry is kept for the procs below.
    proc columns {slots} {
        variable geo
        set L [val gate_l]
        set x [val side]
        set last [expr {[llength $slots] - 1}]
        set sds {}; set gates {}
        for {set i 0} {$i <= $last} {incr i} {
            set s [lindex $slots $i]
            if {$i % 2 == 0} {
                lassign $s nk nn pk pn
                set w 0
                foreach k [list $nk $pk] {
                    if {$i == 0 || $i == $last} {
                        if {$k ne "c"} { error "draw: end column must be contacted" }
                        set kw [val sd_end]
                    } elseif {$k eq "c" || $k eq "w"} {
                        # w: a stack node kept wide enough for a Via1 landing
                        set kw [val sd_inner]
                    } elseif {$k eq "x"} {
                        set kw [val sd_stack]
                    } else {
                        set kw [val sd_stack]
                    }
                    set w [expr {max($w, $kw)}]
                }
                # the contact sits Cnt.f from the gate on its right, or Cnt.c
                # inside the diffusion end on the right edge
                if {$i == $last} {
                    set xc [expr {$x + [get cnt_gate_s] + [get cnt_w] / 2.0}]
                } elseif {$i == 0} {
                    set xc [expr {$x + $w - [get cnt_gate_s] - [get cnt_w] / 2.0}]
                } else {
                    set xc [expr {$x + $w / 2.0}]
                }
                lappend sds [dict create x0 $x x1 [expr {$x + $w}] xc $xc \
                    n [list $nk $nn] p [list $pk $pn]]
                set x [expr {$x + $w}]
            } elseif {[lrange $s 0 1] eq {- -}} {
                # a diffusion break: no poly, just Act.b between the two
                # contacted columns' diffusion ends (Cnt.c past their contacts)
                set gl [snap [expr {max(0, [get act_s] - 2 * ([val sd_inner] / 2.0 - [get cnt_w] / 2.0 - [get cnt_diff_enc]))}]]
                lappend gates [dict create x0 $x x1 [expr {$x + $gl}] nets {- -}]
                set x [expr {$x + $gl}]
            } else {
                set gl [expr {[llength $s] > 2 && [lindex $s 2] ne "" ? [lindex $s 2] : $L}]
                set g [dict create x0 $x x1 [expr {$x + $gl}] nets [lrange $s 0 1]]
                if {[llength $s] > 3} { dict set g w [lindex $s 3] }
                lappend gates $g
                set x [expr {$x + $gl}]
            }
        }
        set used [expr {$x + [val side]}]
        set sw [val site_w]
        set sites [expr {int(ceil($used / $sw - 1e-6))}]
        set W [expr {$sites * $sw}]
        set dx [snap [expr {($W - $used) / 2.0}]]
        set sds2 {}; foreach s $sds {
            foreach k {x0 x1 xc} { dict set s $k [expr {[dict get $s $k] + $dx}] }
            lappend sds2 $s
        }
        set g2 {}; foreach g $gates {
            foreach k {x0 x1} { dict set g $k [expr {[dict get $g $k] + $dx}] }
            lappend g2 $g
        }
        # slack widens the end columns: diffusion always ends exactly one
        # side margin from the edge (ThickGateOx of neighbours meets, TGO.e)
        set first [lindex $sds2 0]; dict set first x0 [val side]
        set lastsd [lindex $sds2 end]; dict set lastsd x1 [expr {$W - [val side]}]
        lset sds2 0 $first; lset sds2 end $lastsd
        dict set geo sd $sds2
        dict set geo gate $g2
        dict set geo width [snap $W]
        dict set geo sites $sites
        frame $W
        # diffusion: per band, runs from the first column's left edge to the
        # last's right, broken Cnt.c past the contacts beside a gate that has
        # no transistor in the band
        set enc [expr {[get cnt_w] / 2.0 + [get cnt_diff_enc]}]
        foreach band {n p} layer {hvndiff hvpdiff} y0 [list [val yn0] [val yp0]] y1 [list [val yn1] [val yp1]] {
            set bi [expr {$band eq "n" ? 0 : 1}]
            set start [dict get [lindex $sds2 0] x0]
            for {set j 0} {$j < [llength $g2]} {incr j} {
                set gn [lindex [dict get [lindex $g2 $j] nets] $bi]
                set L [lindex $sds2 $j]; set R [lindex $sds2 [expr {$j + 1}]]
                set kl [lindex [dict get $L $band] 0]; set kr [lindex [dict get $R $band] 0]
                if {$gn eq "-"} {
                    if {$kl ni {c x} || $kr ni {c x}} { error "draw: gate $j has no $band device: its neighbours must be contacted (c) or empty (x)" }
                    if {$kl eq "c" && $start ne ""} { rect $layer $start $y0 [expr {[dict get $L xc] + $enc}] $y1 }
                    set start [expr {$kr eq "c" ? [dict get $R xc] - $enc : ""}]
                } elseif {$kl eq "x" || $kr eq "x"} {
                    error "draw: gate $j has a $band device beside an empty column"
                }
            }
            if {$start ne ""} { rect $layer $start $y0 [dict get [lindex $sds2 end] x1] $y1 }
        }
        narrow $g2 $sds2
        # gates: poly over the hv diffusion becomes hvnfet/hvpfet; a gate with
        # one band empty keeps its poly to the other band and the middle
        set ext [get gat_ext]
        set penc [expr {[get cnt_w] / 2.0 + [get cnt_poly_enc]}]
        foreach g $g2 {
            lassign [dict get $g nets] nn pn
            if {$nn eq "-" && $pn eq "-"} continue
            set gx0 [dict get $g x0]; set gx1 [dict get $g x1]
            set bot [expr {$nn eq "-" ? [val y_in] - $penc : [val yn0] - $ext}]
            set top [expr {$pn eq "-" ? [val y_in_hi] + $penc : [val yp1] + $ext}]
            if {$nn eq $pn || $nn eq "-" || $pn eq "-"} {
                rect poly $gx0 $bot $gx1 $top
            } else {
                rect poly $gx0 $bot $gx1 [split_top]
                rect poly $gx0 [split_bot] $gx1 $top
            }
        }
        # contacts and their Metal1: rail nets run to the rail
        set i 0
        foreach s $sds2 {
            foreach band {n p} {
                lassign [dict get $s $band] k net
                if {$k ne "c"} continue
                sd_contact $i $band [expr {$net in {VDD VSS} ? "src" : "drn"}] [dict get $geo slice,$i,$band]
            }
            incr i
        }
        return [dict get $geo width]
    }

    # Narrow devices. The band's diffusion under a gate with a width W
    # smaller than the band keeps a slice W high: in the nMOS band the slice
    # holds the band's contact row (Cnt.c above and below it); in the pMOS
    # band it lies against the VDD-side band edge, so that the ThickGateOx
    # the GDS writer grows keeps one straight edge towards the mirrored row
    # (TGO.e), with one contact in its middle. The diffusion beside the gate
    # is cut back to the same slice for Gat.d on either side, so the field
    # poly keeps Gat.d from the wider diffusion of the columns. Columns
    # beside a narrow gate keep only contacts inside the slice (the others
    # would be Cnt.c short of the cut). Records slice,I,BAND.
    proc slice_of {band w} {
        set enc [get cnt_diff_enc]
        if {$band eq "n"} {
            set b0 [val yn0]; set b1 [val yn1]
            set y0 [expr {[lindex [contacts $band src] 0 0] - $enc}]
        } else {
            set b0 [val yp0]; set b1 [val yp1]
            set y0 [expr {$b1 - $w}]
        }
        if {$w < [get cnt_w] + 2 * $enc - 1e-6 || $y0 + $w > $b1 + 1e-6 || $y0 < $b0 - 1e-6} {
            error "draw: no narrow $band device of W $w in the band (a contact needs [expr {[get cnt_w] + 2 * $enc}])"
        }
        return [list [snap $y0] [snap [expr {$y0 + $w}]]]
    }
    proc narrow {gates sds} {
        variable geo
        set gd [get gat_diff_s]
        for {set i 0} {$i < [llength $sds]} {incr i} { foreach b {n p} { dict set geo slice,$i,$b "" } }
        set j 0
        foreach g $gates {
            if {[dict exists $g w]} {
                foreach band {n p} w [dict get $g w] layer {hvndiff hvpdiff} {
                    if {$w eq ""} continue
                    set full [val [expr {$band eq "n" ? "wn" : "wp"}]]
                    if {$w >= $full - 1e-6} continue
                    lassign [slice_of $band $w] s0 s1
                    set b0 [val [expr {$band eq "n" ? "yn0" : "yp0"}]]
                    set b1 [val [expr {$band eq "n" ? "yn1" : "yp1"}]]
                    set x0 [expr {[dict get $g x0] - $gd}]; set x1 [expr {[dict get $g x1] + $gd}]
                    if {$s0 > $b0 + 1e-6} { erase_rect $layer $x0 $b0 $x1 $s0 }
                    if {$s1 < $b1 - 1e-6} { erase_rect $layer $x0 $s1 $x1 $b1 }
                    dict set geo slice,$j,$band [list $s0 $s1]
                    dict set geo slice,[expr {$j + 1}],$band [list $s0 $s1]
                }
            }
            incr j
        }
    }

    # Split gates: the n half ends Cnt.d above its contact on the input level,
    # the p half starts Gat.b above that.
    proc split_top {} {
        expr {[val y_in] + [get cnt_w] / 2.0 + [get cnt_poly_enc]}
    }
    proc split_bot {} { expr {[split_top] + [get gat_s]} }
    # y of the upper input level (p half of a split gate): one pad height
    # and M1.b above the lower level.
    proc y_in_hi {} { val y_in_hi }

    # Boundary, rails, NWell: common to every cell.
    proc frame {W} {
        variable geo
        set H [val height]; set r [expr {[val rail_w] / 2.0}]
        rect metal1 0 -$r $W $r
        rect metal1 0 [expr {$H - $r}] $W [expr {$H + $r}]
        rect nwell -[val nw_side] [val nw_y0] [expr {$W + [val nw_side]}] [val nw_y1]
        pin VSS 0 -$r $W $r inout ground
        pin VDD 0 [expr {$H - $r}] $W [expr {$H + $r}] inout power
        dict set geo width [snap $W]
    }

    proc sd {i key} { variable geo; dict get [lindex [dict get $geo sd] $i] $key }
    proc gate {j key} { variable geo; dict get [lindex [dict get $geo gate] $j] $key }

    # Contacts of column I in BAND and their Metal1: a source (src) strip runs
    # into the rail, a drain (drn) strip is strip_w wide for a Via1.
    proc sd_contact {i band kind {slice ""}} {
        variable geo
        set xc [sd $i xc]; set hw [expr {[get cnt_w] / 2.0}]
        set ys [contacts $band $kind]
        if {$slice ne ""} {
            # beside a narrow gate: only the contacts inside its slice
            set enc [get cnt_diff_enc]
            set ys [lmap y $ys {expr {[lindex $y 0] - $enc >= [lindex $slice 0] - 1e-6 &&
                                      [lindex $y 1] + $enc <= [lindex $slice 1] + 1e-6 ? $y : [continue]}}]
            if {![llength $ys]} {
                # no row of the band fits: one contact in the slice's middle
                set c [expr {([lindex $slice 0] + [lindex $slice 1]) / 2.0}]
                set ys [list [list [snap [expr {$c - $hw}]] [snap [expr {$c + $hw}]]]]
            }
        }
        set ctype [expr {$band eq "n" ? "hvndc" : "hvpdc"}]
        foreach y $ys { rect $ctype [expr {$xc - $hw}] [lindex $y 0] [expr {$xc + $hw}] [lindex $y 1] }
        set ylo [expr {[lindex $ys 0 0] - [get m1_enc_end]}]
        set yhi [expr {[lindex $ys end 1] + [get m1_enc_end]}]
        set H [val height]
        if {$kind eq "src"} {
            if {$band eq "n"} { set ylo 0 } else { set yhi $H }
            rect metal1 [expr {$xc - $hw}] $ylo [expr {$xc + $hw}] $yhi
        } else {
            set sw [expr {[val strip_w] / 2.0}]
            rect metal1 [expr {$xc - $sw}] $ylo [expr {$xc + $sw}] $yhi
        }
        dict set geo strip,$i,$band [list $ylo $yhi]
    }

    # Metal1 from the drain strip of column I in band FROM to height Y.
    proc strip_to {i band y} {
        variable geo
        lassign [dict get $geo strip,$i,$band] ylo yhi
        set sw [expr {[val strip_w] / 2.0}]
        set xc [sd $i xc]
        rect metal1 [expr {$xc - $sw}] [expr {min($y, $ylo)}] [expr {$xc + $sw}] [expr {max($y, $yhi)}]
        return [list [expr {$xc - $sw}] [expr {min($y, $ylo)}] [expr {$xc + $sw}] [expr {max($y, $yhi)}]]
    }
    # Join the n and p drain strips of column I (an output).
    proc vjoin {i} {
        variable geo
        lassign [dict get $geo strip,$i,n] a b
        lassign [dict get $geo strip,$i,p] c d
        return [strip_to $i n $d]
    }
    # Horizontal Metal1 bar above the input pads, from column I to column K.
    proc bar {i k} {
        set sw [expr {[val strip_w] / 2.0}]
        rect metal1 [expr {[sd $i xc] - $sw}] [val y_bar0] [expr {[sd $k xc] + $sw}] [val y_bar1]
    }
    # Poly contact and Metal1 pad on gate J at height Y (default: input level).
    proc pad {j {y ""}} {
        if {$y eq ""} { set y [val y_in] }
        set xc [expr {([gate $j x0] + [gate $j x1]) / 2.0}]
        set hw [expr {[get cnt_w] / 2.0}]
        set pw [expr {[val pad_w] / 2.0}]; set ph [expr {[val pad_h] / 2.0}]
        rect pc [expr {$xc - $hw}] [expr {$y - $hw}] [expr {$xc + $hw}] [expr {$y + $hw}]
        rect metal1 [expr {$xc - $pw}] [expr {$y - $ph}] [expr {$xc + $pw}] [expr {$y + $ph}]
        return [list [expr {$xc - $pw}] [expr {$y - $ph}] [expr {$xc + $pw}] [expr {$y + $ph}]]
    }
    # Poly bar tying gates J to K at the input level (one pad serves them all).
    proc polybar {j k} {
        set h [expr {[get cnt_w] / 2.0 + [get cnt_poly_enc]}]
        set y [val y_in]
        if {$j == $k} return
        rect poly [gate $j x0] [expr {$y - $h}] [gate $k x1] [expr {$y + $h}]
    }
    proc m1 {x0 y0 x1 y1} { rect metal1 $x0 $y0 $x1 $y1 }
    # Horizontal Metal1 wire (M1.a wide) at height Y from x X0 to X1.
    proc hwire {y x0 x1} {
        set h [expr {[get m1_w] / 2.0}]
        rect metal1 [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
    }
    # Via1 at (X, Y) with its Metal1 and Metal2 landings: V1.c/V1.c1 around
    # the cut on Metal1, the deck's directional enclosure on Metal2. ORIENT v
    # puts the long (end-cap) sides along y, h along x.
    proc via1 {x y {orient v}} {
        set c [expr {[get v1_cut] / 2.0}]
        set a1 [expr {[get v1_w] / 2.0 + [get v1_enc]}]
        set l [expr {[get v1_w] / 2.0 + [get v1_enc_end]}]
        set a2 [expr {[get m2_w] / 2.0}]
        if {$orient eq "v"} {
            rect metal1 [expr {$x - $a1}] [expr {$y - $l}] [expr {$x + $a1}] [expr {$y + $l}]
            rect metal2 [expr {$x - $a2}] [expr {$y - $l}] [expr {$x + $a2}] [expr {$y + $l}]
        } else {
            rect metal1 [expr {$x - $l}] [expr {$y - $a1}] [expr {$x + $l}] [expr {$y + $a1}]
            rect metal2 [expr {$x - $l}] [expr {$y - $a2}] [expr {$x + $l}] [expr {$y + $a2}]
        }
        rect v1 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
    # Via2 at (X, Y) with its Metal2 and Metal3 landings (the deck's
    # directional enclosure V2.c1 - V2.c on both); ORIENT as for via1.
    proc via2 {x y {orient v}} {
        set c [expr {[get v2_cut] / 2.0}]
        set l [expr {$c + [get v2_enc_end]}]
        foreach layer {metal2 metal3} {
            if {$orient eq "v"} {
                rect $layer [expr {$x - $c}] [expr {$y - $l}] [expr {$x + $c}] [expr {$y + $l}]
            } else {
                rect $layer [expr {$x - $l}] [expr {$y - $c}] [expr {$x + $l}] [expr {$y + $c}]
            }
        }
        rect v2 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
    # Metal3 wire (M3.a wide) along a path of points, Manhattan.
    proc m3path {pts} {
        set h [expr {[get m3_w] / 2.0}]
        foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
            if {$x1 eq ""} break
            rect metal3 [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
        }
    }
    # Metal2 wire (M2.a wide) along a path of points {x y x y ...}, Manhattan.
    proc m2path {pts} {
        set h [expr {[get m2_w] / 2.0}]
        foreach {x0 y0} [lrange $pts 0 end-2] {x1 y1} [lrange $pts 2 end] {
            if {$x1 eq ""} break
            rect metal2 [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
                [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
        }
    }
    # Centre x of gate J and of column I.
    proc gx {j} { expr {([gate $j x0] + [gate $j x1]) / 2.0} }
    proc cx {i} { sd $i xc }

    # Label a Metal1 rectangle as pin NAME. CLASS: input output inout;
    # USE: signal power ground.
    proc pin {name x0 y0 x1 y1 class use} {
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        label $name FreeSans 0 0 0 0 c metal1
        select area label
        port make
        port class $class
        port use $use
        select clear
    }

    # LEF properties of the finished cell.
    proc finish {class} {
        variable geo
        # the abutment box, set last: Magic may rescale its grid while painting
        # (given in microns, the units the magicrc sets: Magic scales it)
        property FIXED_BBOX [list 0 0 [dict get $geo width] [val height]]
        property LEFclass $class
        property LEFsite $::hatsel::tpl::site_name
        property LEFsymmetry "X Y"
        box values 0 0 0 0
        return $geo
    }
}
