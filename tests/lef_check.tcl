# LEF checks for every cell: CLASS by role, SITE, SYMMETRY, SIZE on the site
# grid and row height, VDD/VSS rails at the template's width and place, and
# every signal pin holding a Metal1 rectangle a Via1 can land on.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root tcl hatsel.tcl]
hatsel::tpl::derive
set H [hatsel::tpl::val height]; set sw [hatsel::tpl::val site_w]; set r [expr {[hatsel::tpl::val rail_w] / 2.0}]
set vw [expr {[hatsel::rules::get v1_w] + 2 * [hatsel::rules::get v1_enc]}]
set vl [expr {[hatsel::rules::get v1_w] + 2 * [hatsel::rules::get v1_enc_end]}]
set lefdir [expr {[llength $argv] ? [lindex $argv 0] : [file join $root lef]}]
proc near {a b} { expr {abs($a - $b) < 1e-6} }
foreach c [hatsel::all_cells] {
    set f [file join $lefdir $c.lef]
    if {![file exists $f]} { puts "FAIL lef_$c: missing $f"; continue }
    set fh [open $f]; set t [read $fh]; close $fh
    set why {}
    lassign [hatsel::parse_name $c] func
    set classes {tap "CORE WELLTAP" fill "CORE SPACER" decap "CORE SPACER" antenna "CORE ANTENNACELL" tiehi "CORE TIEHIGH" tielo "CORE TIELOW"}
    set want [expr {[dict exists $classes $func] ? [dict get $classes $func] : "CORE"}]
    if {![regexp "\n  CLASS $want ;" $t]} { lappend why "CLASS not '$want'" }
    if {![regexp "\n  SITE $hatsel::tpl::site_name ;" $t]} { lappend why "no SITE" }
    if {![regexp "\n  SYMMETRY X Y ;" $t]} { lappend why "SYMMETRY" }
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $t -> w h] || ![near $h $H] || ![near [expr {round($w/$sw)*$sw}] $w]} {
        lappend why "SIZE [info exists w] off grid"
    }
    # pins: PIN name ... END name, with Metal1 rects
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $t] {
        set rects {}
        foreach {- a b cc d} [regexp -all -inline {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $body] {
            lappend rects [list $a $b $cc $d]
        }
        if {$pin in {VDD VSS}} {
            set y [expr {$pin eq "VSS" ? 0 : $H}]
            set ok 0
            foreach rr $rects { lassign $rr a b cc d
                if {[near $a 0] && [near $cc $w] && [near $b [expr {$y - $r}]] && [near $d [expr {$y + $r}]]} { set ok 1 } }
            if {!$ok} { lappend why "$pin rail not full width at y=$y, width [expr {2*$r}]" }
        } else {
            set ok 0
            foreach rr $rects { lassign $rr a b cc d
                set dx [expr {$cc - $a}]; set dy [expr {$d - $b}]
                if {($dx >= $vw - 1e-6 && $dy >= $vl - 1e-6) || ($dx >= $vl - 1e-6 && $dy >= $vw - 1e-6)} { set ok 1 } }
            if {!$ok} { lappend why "pin $pin has no Metal1 rect for a Via1 ($vw x $vl)" }
        }
    }
    foreach p [dict get $hatsel::registry $func pins] {
        if {![regexp "PIN $p\n" $t]} { lappend why "pin $p missing" }
    }
    if {[llength $why]} { puts "FAIL lef_$c: [join $why {; }]" } else { puts "PASS lef_$c" }
}
