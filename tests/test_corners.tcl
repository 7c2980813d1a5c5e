# The three committed Liberty files agree with each other and with physics
# (issue 11): for every cell and every delay arc (combinational, CLK->Q and
# clear; cell_rise, cell_fall and both transitions, every point of the
# 7 x 7 table) the slow corner
# ss_3p00V_125C is slower than typ tt_3p30V_25C, which is slower than fast
# ff_3p60V_m40C; OpenSTA reads each file with no warning; every cell of the
# typ file is in the others, and no group the typ file has is missing. The
# same checks run on a doctored copy (a fast value made slow, a cell and a
# group deleted, an arc from a pin that does not exist) and on a copy with the
# slow and fast files swapped, and must fail there.
#   tclsh tests/test_corners.tcl ?LIBDIR?     (default lib/)
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/liberty.tcl
set ::nfail 0
proc pass {n m} { puts "PASS $n ($m)" }
proc fail {n m} { incr ::nfail; puts "FAIL $n: $m" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set names {typ tt_3p30V_25C slow ss_3p00V_125C fast ff_3p60V_m40C}
set libdir [expr {[llength $argv] ? [lindex $argv 0] : "lib"}]
set work build/corners; file delete -force $work; file mkdir $work

# The library group's items of FILE.
proc libitems {file} {
    set t [slurp $file]
    regsub -all {/\*.*?\*/} $t "" t
    regsub -all {\\\n} $t " " t
    return [lindex [hatsel::lib::parse $t] 0 3]
}
# Group paths of ITEMS: type(args) for cells, pins, templates; timing and
# power groups by related pin, type and when; operating_conditions by type.
proc paths {items {pre ""}} {
    set out {}
    foreach it $items {
        if {[lindex $it 0] ne "group"} continue
        lassign $it - ty args body
        switch -- $ty {
            timing - internal_power - leakage_power {
                set k "$ty\([hatsel::lib::attr $body related_pin] [hatsel::lib::attr $body timing_type] [hatsel::lib::attr $body when])"
            }
            operating_conditions { set k $ty }
            default { set k "$ty\([join $args ,])" }
        }
        lappend out $pre/$k
        lappend out {*}[paths $body $pre/$k]
    }
    return $out
}
# Delay tables: dict "cell/pin/related/type/table" -> values
proc delays {items} {
    set out [dict create]
    foreach it $items {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "cell"} continue
        set cell [lindex $it 2 0]
        foreach p [lindex $it 3] {
            if {[lindex $p 0] ne "group" || [lindex $p 1] ne "pin"} continue
            foreach tg [hatsel::lib::groups [lindex $p 3] timing] {
                if {[hatsel::lib::attr $tg timing_type] ni {combinational rising_edge clear}} continue
                foreach tb {cell_rise cell_fall rise_transition fall_transition} {
                    foreach g [hatsel::lib::groups $tg $tb] {
                        dict set out [list $cell [lindex $p 2 0] [hatsel::lib::attr $tg related_pin] [hatsel::lib::attr $tg when] $tb] \
                            [lmap k {index_1 index_2 values} {hatsel::lib::nums [hatsel::lib::complex $g $k]}]
                    }
                }
            }
        }
    }
    return $out
}
# Is the exception named in CELL's datasheet (a row of its corner-order
# table: arc, table, input slew, load)?
proc named {cell pin rel when tb sl ld} {
    set f docs/cells/$cell.md
    if {![file readable $f]} { return 0 }
    set arc "$rel -> $pin[expr {$when eq "" ? "" : " when $when"}]"
    return [expr {[string first "| $arc | $tb | $sl | $ld |" [slurp $f]] >= 0}]
}

# All checks on the three files in DIR; -> list of {check name ok detail}
proc check_dir {dir} {
    global names work
    set res {}
    set items [dict create]
    foreach {al n} $names {
        set f [file join $dir hs33_$n.lib]
        if {![file readable $f]} { lappend res [list file $n 0 "no $f"]; continue }
        dict set items $n [libitems $f]
        # OpenSTA: no warning, no error
        spit $work/read_$n.tcl "read_liberty [file normalize $f]\nexit\n"
        set rc [catch {exec sta -no_init -no_splash -exit $work/read_$n.tcl 2>@1} out]
        set w [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
        lappend res [list sta_read $n [expr {!$rc && ![llength $w]}] [expr {[llength $w] ? [lindex $w 0] : "rc $rc"}]]
    }
    if {[dict size $items] < 3} { return $res }
    set ref [dict get $items tt_3p30V_25C]
    set refpaths [paths $ref]
    set cells [lmap it $ref {expr {[lindex $it 0] eq "group" && [lindex $it 1] eq "cell" ? [lindex $it 2 0] : [continue]}}]
    foreach {al n} $names {
        set its [dict get $items $n]
        set have [lmap it $its {expr {[lindex $it 0] eq "group" && [lindex $it 1] eq "cell" ? [lindex $it 2 0] : [continue]}}]
        set miss [lmap c $cells {expr {$c in $have ? [continue] : $c}}]
        lappend res [list cells $n [expr {![llength $miss]}] [expr {[llength $miss] ? "missing $miss" : "[llength $have] cells"}]]
        set p [paths $its]
        set gm [lmap x $refpaths {expr {$x in $p ? [continue] : $x}}]
        lappend res [list groups $n [expr {![llength $gm]}] [expr {[llength $gm] ? "[llength $gm] missing, first [lindex $gm 0]" : "[llength $p] groups"}]]
    }
    # ss > tt > ff at every point of every delay table, or the point named
    # in the cell's datasheet
    lassign [lmap n {ss_3p00V_125C tt_3p30V_25C ff_3p60V_m40C} {delays [dict get $items $n]}] ds dt df
    set bad {}; set ok {}; set npts 0
    dict for {k vt} $dt {
        lassign $vt i1 i2 vt
        if {![dict exists $ds $k] || ![dict exists $df $k]} { lappend bad "$k: absent"; continue }
        set i 0
        foreach s [lindex [dict get $ds $k] 2] t $vt f [lindex [dict get $df $k] 2] {
            incr npts
            set sl [lindex $i1 [expr {$i / [llength $i2]}]]; set ld [lindex $i2 [expr {$i % [llength $i2]}]]
            if {!($s > $t && $t > $f)} {
                set e "[lrange $k 0 2] [lindex $k 4] at $sl ns, $ld pF: ss $s tt $t ff $f"
                if {[named {*}$k $sl $ld]} { lappend ok $e } else { lappend bad $e }
            }
            incr i
        }
    }
    lappend res [list order "ss>tt>ff" [expr {![llength $bad] && $npts > 0}] [expr {[llength $bad]
        ? "[llength $bad] of $npts points not named in the datasheet: [join $bad {; }]"
        : "[dict size $dt] tables, $npts points; [llength $ok] exceptions named in the datasheets[expr {[llength $ok] ? ": [join $ok {; }]" : ""}]"}]]
    return $res
}

foreach r [check_dir $libdir] {
    lassign $r c n ok why
    if {$ok} { pass corners_${c}_$n $why } else { fail corners_${c}_$n $why }
}

# Doctored copy: each flaw must be caught by its check.
set dd $work/doctored; file mkdir $dd
foreach {al n} $names { file copy -force [file join $libdir hs33_$n.lib] $dd/hs33_$n.lib }
set ff [slurp $dd/hs33_ff_3p60V_m40C.lib]
# 1. the fast corner's first cell_rise value of hs33_inv_1 made 10x slower
set i [string first "cell (hs33_inv_1)" $ff]
set j [string first "values ( \\\n" $ff $i]
regexp -start $j -indices {"([0-9.]+)} $ff -> v
set x [string range $ff {*}$v]
set ff [string replace $ff {*}$v [format %.5f [expr {$x * 10}]]]
# 2. a cell removed from the fast file
set a [string first "  cell (hs33_buf_1)" $ff]
set b [string first "  cell (" $ff [expr {$a + 5}]]
set ff [string replace $ff $a [expr {$b - 1}] ""]
# 3. an arc whose related pin does not exist (OpenSTA warns)
set a [string first {related_pin : "A";} $ff [string first "cell (hs33_inv_2)" $ff]]
set ff [string replace $ff $a [expr {$a + 17}] {related_pin : "NOPIN";}]
spit $dd/hs33_ff_3p60V_m40C.lib $ff
# 4. a group removed from the slow file (hs33_nor2_1's first leakage_power)
set ss [slurp $dd/hs33_ss_3p00V_125C.lib]
set a [string first "leakage_power ()" $ss [string first "cell (hs33_nor2_1)" $ss]]
set b [string first "\}\n" $ss $a]
set ss [string replace $ss $a [expr {$b + 1}] ""]
spit $dd/hs33_ss_3p00V_125C.lib $ss
set want {order,ss>tt>ff cells,ff_3p60V_m40C groups,ss_3p00V_125C sta_read,ff_3p60V_m40C}
set got {}
foreach r [check_dir $dd] { lassign $r c n ok why; if {!$ok} { dict set got $c,$n $why } }
foreach w $want {
    if {[dict exists $got $w]} { pass corners_guard_[lindex [split $w ,] 0] "doctored copy: [dict get $got $w]" } else {
        fail corners_guard_[lindex [split $w ,] 0] "the doctored copy passed $w"
    }
}
# Swapped copy: the slow file under the fast name and back; the order check
# must fail at (nearly) every point.
set sw $work/swapped; file mkdir $sw
file copy -force [file join $libdir hs33_tt_3p30V_25C.lib] $sw/hs33_tt_3p30V_25C.lib
file copy -force [file join $libdir hs33_ss_3p00V_125C.lib] $sw/hs33_ff_3p60V_m40C.lib
file copy -force [file join $libdir hs33_ff_3p60V_m40C.lib] $sw/hs33_ss_3p00V_125C.lib
set got {}
foreach r [check_dir $sw] { lassign $r c n ok why; if {!$ok} { dict set got $c,$n $why } }
if {[dict exists $got order,ss>tt>ff]} {
    pass corners_guard_swapped "slow and fast swapped: [string range [dict get $got order,ss>tt>ff] 0 80] ..."
} else { fail corners_guard_swapped "the copy with slow and fast swapped passed the order check" }
exit [expr {$::nfail ? 1 : 0}]
