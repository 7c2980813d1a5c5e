# The characterizer's netlist reduction (tcl/spice.tcl merge_parallel):
# parallel fingers of one device become one instance with m=N.
#   tclsh tests/test_merge.tcl     PASS/FAIL lines; exit 1 on a FAIL
# Checked: (a) on every extracted netlist, for each (model, gate, bulk,
# drain/source pair) the fingers' count equals the merged m, and a netlist
# without parallel fingers comes back line for line; (b) hand-made cases: an
# edge finger (other ad/pd) stays apart, a finger written source-first with
# its areas swapped joins, one written source-first with the areas not
# swapped (another device) stays apart; (c) ngspice: the drain current of
# hs33_inv_8's merged and unmerged netlists agree to 1e-6 with the input at
# 1/3 and 2/3 of VDD (both devices on).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spice.tcl]
set nfail 0
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }

# devices of LINES: dict {model gate bulk {sorted d s}} -> count (m counted)
proc devcount {lines} {
    set c [dict create]
    foreach l $lines {
        if {![regexp {^\s*[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $l -> d g s b mod ps]} continue
        set m 1
        regexp {(?:^|\s)m=(\d+)} $ps -> m
        dict incr c [list $mod $g $b [lsort [list $d $s]]] $m
    }
    return $c
}

# (a) every extracted netlist
set ext [file join [::hatsel::spice::builddir] ext]
set files [lsort [glob -nocomplain -directory $ext *.spice]]
if {![llength $files]} { fail merge_ext "no extracted netlist in $ext: run make extract" }
set merged 0
foreach f $files {
    set cell [file rootname [file tail $f]]
    if {[catch {::hatsel::spice::subckt $cell $f} n]} continue
    set a [split [dict get $n text] \n]
    set b [::hatsel::spice::merge_parallel $a]
    set ca [devcount $a]; set cb [devcount $b]
    set xa [llength [lsearch -all -regexp $a {^\s*[Xx]}]]; set xb [llength [lsearch -all -regexp $b {^\s*[Xx]}]]
    if {[lsort -stride 2 $ca] ne [lsort -stride 2 $cb]} { fail merge_$cell "device counts differ: [lsort -stride 2 $ca] vs [lsort -stride 2 $cb]"; continue }
    if {$xa == $xb && $a ne $b} { fail merge_$cell "no finger merged but the text changed"; continue }
    if {$xb < $xa} { incr merged }
}
if {$merged >= 10} { pass merge_ext "[llength $files] netlists: device counts kept, $merged with fingers merged" } else { fail merge_ext "only $merged netlists merged (the drives 2-16 have parallel fingers)" }

# (b) hand-made fingers
set lines {
    ".subckt t A Y VDD VSS"
    "X0 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.625u l=0.45u"
    "X1 VSS A Y VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.625u l=0.45u"
    "X2 Y A VSS VSS sg13_hv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=0.625u l=0.45u"
    "X3 VSS A Y VSS sg13_hv_nmos ad=0.1p pd=1u as=0.4p ps=2u w=0.625u l=0.45u"
    "X4 VSS A Y VSS sg13_hv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=0.625u l=0.45u"
    ".ends"
}
set want {
    ".subckt t A Y VDD VSS"
    "X0 Y A VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.625u l=0.45u m=2"
    "X2 Y A VSS VSS sg13_hv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=0.625u l=0.45u m=2"
    "X4 VSS A Y VSS sg13_hv_nmos ad=0.4p pd=2u as=0.1p ps=1u w=0.625u l=0.45u"
    ".ends"
}
set got [::hatsel::spice::merge_parallel $lines]
if {[join $got \n] eq [join $want \n]} { pass merge_cases "edge finger apart, swapped writing joined, swapped areas apart" } else { fail merge_cases "got [join $got { | }]" }

# (c) the same currents in ngspice
set cell hs33_inv_8
set f [file join $ext $cell.spice]
if {![file readable $f]} { fail merge_sim "no $f" } else {
    set n [::hatsel::spice::subckt $cell $f]
    set dir [::hatsel::spice::rundir [file join [::hatsel::spice::builddir] test_merge]]
    set pvt [::hatsel::spice::pvt typ]
    set V [dict get $pvt vdd]
    set jobs {}
    foreach tag {plain merged} text [list [dict get $n text] [join [::hatsel::spice::merge_parallel [split [dict get $n text] \n]] \n]] {
        set d [::hatsel::spice::head -pvt $pvt -title [list "test_merge $cell $tag"] -netlist $text \
            -inst [::hatsel::spice::instance xdut $cell [dict get $n ports] {A Y VDD VSS} $cell]]
        append d "va n_a 0 0\nvy n_y 0 [::hatsel::spice::fmt [expr {$V / 2}]]\n.control\n"
        foreach k {1 2} {
            append d "alter va = [::hatsel::spice::fmt [expr {$V * $k / 3.0}]]\nop\necho I $k \$&i(vdd) \$&i(vy)\n"
        }
        ::hatsel::spice::write_file $dir/$tag.sp [::hatsel::spice::done $d]
        lappend jobs [list $dir $tag.sp]
    }
    if {[catch {
        lassign [::hatsel::spice::run $jobs 2] la lb
        set a [::hatsel::spice::lines $la I plain]; set b [::hatsel::spice::lines $lb I merged]
        set worst 0
        foreach x $a y $b {
            foreach u [lrange $x 1 end] v [lrange $y 1 end] {
                set worst [expr {max($worst, abs($u - $v) / max(abs($u), 1e-12))}]
            }
        }
        if {[llength $a] != 2 || [llength $b] != 2} { error "[llength $a]/[llength $b] results" }
        if {$worst < 1e-6} { pass merge_sim "$cell: I(VDD) and I(Y) agree within [format %.1e $worst] at A = V/3 and 2V/3" } else { fail merge_sim "$cell: currents differ by [format %.2e $worst] (relative)" }
    } err]} { fail merge_sim $err }
}
exit [expr {$nfail ? 1 : 0}]
