#!/bin/sh
# hatsel::template show: every value of its "values" line equals the same
# quantity measured from an independent source, and docs/template.md carries
# the same line:
#   height       every cell LEF's SIZE height, a whole number of Metal1
#                pitches (tech LEF)
#   site         the tech LEF's Metal2 PITCH
#   rail         the VDD/VSS rectangle height in the smallest inverter's LEF,
#                no wider than the wide-metal width of M1.e (rules table)
#   wn, wp       the device widths in the smallest inverter's extraction
#   nw_y0        the NWell (31/0) lower edge in its GDS
#   inv_sites    its LEF width over the site
#   tap_sites, tap_distance  recomputed from LU.a (rules table) and the tap's
#                LEF width: at most 2 LU.a - tap width between taps;
#                tapcell -distance is half of that, rounded down to 10 nm
M="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build.tcl"
out=$(HATSEL_RUN='template show' $M 2>&1)
shown=$(echo "$out" | grep "^  values " | sed 's/^ *//')
doc=$(grep "^    values " docs/template.md | sed 's/^ *//')
[ -n "$shown" ] || echo "FAIL template_show: no values line in: $(echo "$out" | tail -n 3)"
if [ -n "$shown" ] && [ "$shown" = "$doc" ]; then echo "PASS template_doc_matches_show"
else echo "FAIL template_doc_matches_show: shown '$shown' doc '$doc'"; fi
inv=$(echo 'source tcl/hatsel.tcl; puts [hatsel::cellname_of inv [lindex [dict get $hatsel::registry inv drives] 0]]' | tclsh)
tap=$(echo 'source tcl/hatsel.tcl; puts [hatsel::cellname_of tap ""]' | tclsh)
nw=$(/opt/eda/bin/python3 -c "
import klayout.db as db
ly = db.Layout(); ly.read('build/gds/$inv.gds')
r = db.Region(ly.cell('$inv').begin_shapes_rec(ly.layer(31, 0)))
print('%.4f' % (r.bbox().bottom * ly.dbu) if not r.is_empty() else 'none')" 2>&1)
SHOWN="$shown" INV=$inv TAP=$tap NW=$nw tclsh <<'TCL'
source tcl/rules.tcl
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set techlef [slurp $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
proc pitch {layer} {
    set i [string first "LAYER $layer\n" $::techlef]
    if {$i < 0 || ![regexp -start $i {PITCH\s+([0-9.]+)\s*;} $::techlef -> p]} { return "none" }
    return $p
}
proc lefsize {c} { regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [slurp lef/$c.lef] -> w h; return [list $w $h] }
set d [dict create]
# height: every cell's LEF height, on the Metal1 pitch
set hs [lsort -unique [lmap f [glob lef/hs33_*.lef] {lindex [lefsize [file rootname [file tail $f]]] 1}]]
set h [lindex $hs 0]
set m1 [pitch Metal1]
set k [expr {$h / $m1}]
if {[llength $hs] != 1 || abs($k - round($k)) > 1e-6} { puts "FAIL template_height_source: LEF heights {$hs}, Metal1 pitch $m1" }
dict set d height $h
dict set d site [pitch Metal2]
set inv [slurp lef/$::env(INV).lef]
regexp {PIN VSS.*?RECT [-0-9.]+ ([-0-9.]+) [-0-9.]+ ([-0-9.]+) ;} $inv -> y0 y1
dict set d rail [expr {$y1 - $y0}]
if {[dict get $d rail] > [hatsel::rules::get m1_wide_w] + 1e-9} { puts "FAIL template_rail_rule: rail [dict get $d rail] wider than M1.e's [hatsel::rules::get m1_wide_w]" }
set ext [slurp build/ext/$::env(INV).spice]
regexp {sg13_hv_nmos[^\n]*? w=([0-9.]+)u} $ext -> wn
regexp {sg13_hv_pmos[^\n]*? w=([0-9.]+)u} $ext -> wp
dict set d wn $wn; dict set d wp $wp
dict set d nw_y0 $::env(NW)
set site [dict get $d site]
dict set d inv_sites [expr {round([lindex [lefsize $::env(INV)] 0] / $site)}]
set tapw [lindex [lefsize $::env(TAP)] 0]
set n [expr {int(floor((2 * [hatsel::rules::get lu_dist] - $tapw) / $site + 1e-6))}]
dict set d tap_sites $n
dict set d tap_distance [expr {floor($n * $site / 2.0 * 100) / 100.0}]
set shown [dict create]
foreach {- k v} [regexp -all -inline {(\w+)=([-0-9.]+)} $::env(SHOWN)] { dict set shown $k $v }
dict for {k v} $d {
    if {![dict exists $shown $k]} { puts "FAIL template_value_$k: not shown (derived $v)"; continue }
    set s [dict get $shown $k]
    # shown rounded to its printed digits: equal within half the last digit
    set tol [expr {[regexp {\.(\d+)$} $s -> fr] ? 0.5 * 10.0 ** -[string length $fr] + 1e-9 : 0.5}]
    if {![string is double -strict $v] || abs($s - $v) > $tol} { puts "FAIL template_value_$k: shown $s, derived $v" } else { puts "PASS template_value_$k (shown $s = derived $v)" }
}
foreach k [dict keys $shown] { if {![dict exists $d $k]} { puts "FAIL template_value_$k: shown but not derived here" } }
TCL
