# Datasheets (docs/cells/<cell>.md) and the library comparison
# (docs/library.md): our numbers from lib/hs33_<corner>.lib beside the kit's
# sg13g2_stdcell, whose numbers are read from the kit's own LEF and Liberty.
namespace eval hatsel {
    # Where we compare: an input slew and a load on the tables of every cell.
    variable ds_slew 0.15
    variable ds_load 0.010
    variable ds_corners {tt ss}
    # their Liberty files (lib/hs33_<PVT name>.lib)
    variable ds_libs {tt tt_3p30V_25C ss ss_3p00V_125C}
    variable kit_corner {tt sg13g2_stdcell_typ_1p20V_25C ss sg13g2_stdcell_slow_1p08V_125C}

    proc kit_dir {} { file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell }
    proc kit_lib {corner} {
        variable kit_corner
        file join [kit_dir] lib [dict get $kit_corner $corner].lib
    }
    # The kit cell we set a cell beside: one line per family, func -> kit
    # name, %d standing for our drive. A drive the kit lacks maps to the
    # kit's largest of that kind (inv_12 -> sg13g2_inv_16, nand2_4 ->
    # sg13g2_nand2_2); a family the kit lacks gets no row.
    variable kit_of {
        inv sg13g2_inv_%d       buf sg13g2_buf_%d      clkbuf sg13g2_buf_%d
        fill sg13g2_fill_%d     decap sg13g2_decap_%d  antenna sg13g2_antennanp
        nor2 sg13g2_nor2_%d     nand2 sg13g2_nand2_%d  mux2 sg13g2_mux2_%d
        nand3 sg13g2_nand3_1    nor3 sg13g2_nor3_1     and2 sg13g2_and2_1
        or2 sg13g2_or2_1        xor2 sg13g2_xor2_1     xnor2 sg13g2_xnor2_1
        a21oi sg13g2_a21oi_1    o21ai sg13g2_o21ai_1
        tiehi sg13g2_tiehi      tielo sg13g2_tielo
        dlhq sg13g2_dlhq_1      lgcp sg13g2_lgcp_1
        dff17 sg13g2_dfrbp_1    tgff24 sg13g2_dfrbp_1  dfrbp sg13g2_dfrbp_1
        lrff19 sg13g2_dfrbp_1   tcff21 sg13g2_dfrbp_1
    }
    variable kit_macros ""
    proc kit_macros {} {
        variable kit_macros
        if {$kit_macros eq ""} {
            set fh [open [file join [kit_dir] lef sg13g2_stdcell.lef]]; set t [read $fh]; close $fh
            set kit_macros [regexp -all -inline -line {^MACRO (\S+)} $t]
            set kit_macros [lmap {- m} $kit_macros {set m}]
        }
        return $kit_macros
    }
    proc kit_match {name} {
        variable kit_of
        lassign [parse_name $name] func drive
        if {![dict exists $kit_of $func]} { return "" }
        set pat [dict get $kit_of $func]
        set have [kit_macros]
        if {![string match *%d* $pat]} { return [expr {$pat in $have ? $pat : ""}] }
        if {[string is integer -strict $drive] && [format $pat $drive] in $have} { return [format $pat $drive] }
        set best ""; set bd -1
        set re "^[string map {%d {(\d+)}} $pat]\$"
        foreach m $have {
            if {[regexp $re $m -> d] && $d > $bd} { set best $m; set bd $d }
        }
        return $best
    }
    # A committed view REL (e.g. lef/X.lef): from [viewdir] when it is there
    # (hatsel::views just wrote it), else the repo's own.
    proc view_in {rel} {
        variable root
        set f [file join [viewdir] $rel]
        return [expr {[file exists $f] ? $f : [file join $root $rel]}]
    }
    # SIZE of MACRO in a LEF file: {w h} or "".
    proc lef_size {file macro} {
        set fh [open $file]; set t [read $fh]; close $fh
        if {[regexp "MACRO $macro\\s*\\n(.*?)END $macro" $t -> body] && [regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $body -> w h]} {
            return [list $w $h]
        }
        return ""
    }
    # Leakage in nW, whatever unit the file uses.
    proc leak_nw {file cell} {
        set v [hatsel::lib::leakage $file $cell]
        if {$v eq ""} { return "" }
        set u [hatsel::lib::lib_attr $file leakage_power_unit]
        set scale [dict get {1pW 0.001 1nW 1.0 1uW 1000.0 1mW 1e6} $u]
        return [expr {$v * $scale}]
    }
    # The first timing arc of a cell: {outpin relpin} from its Liberty.
    proc first_arc {file cell} {
        foreach it [hatsel::lib::cell $file $cell] {
            if {[lindex $it 0] ne "group" || [lindex $it 1] ne "pin"} continue
            foreach tg [hatsel::lib::groups [lindex $it 3] timing] {
                # a delay arc (combinational or the clock edge), not a check
                if {[hatsel::lib::attr $tg timing_type] ni {"" combinational rising_edge falling_edge}} continue
                return [list [lindex $it 2 0] [hatsel::lib::attr $tg related_pin]]
            }
        }
        return ""
    }
    proc f3 {x {unit ""}} { if {$x eq ""} { return "-" }; return "[format %.3f $x]$unit" }
    proc g4 {x} { if {$x eq ""} { return "-" }; return [format %.3g $x] }
    proc f1 {x} { if {$x eq ""} { return "-" }; return [format %.1f $x] }

    # One row of numbers for a cell at a corner: delay rise/fall, transition
    # rise/fall (ns) on its first arc, leakage (nW).
    proc cell_numbers {file cell} {
        variable ds_slew; variable ds_load
        if {![file exists $file] || [hatsel::lib::cell $file $cell] eq ""} { return "" }
        set arc [first_arc $file $cell]
        set r [dict create leak [leak_nw $file $cell] arc $arc]
        if {$arc ne ""} {
            lassign $arc o i
            foreach t {cell_rise cell_fall rise_transition fall_transition} {
                dict set r $t [hatsel::lib::arc $file $cell $o $i $t $ds_slew $ds_load]
            }
        }
        return $r
    }

    # The function line of a registry entry E and its output pins: the
    # Boolean function of a logic cell, the edge or level behaviour of a
    # flop (seq), latch or clock gate (model), the antenna's diode.
    proc function_text {func e} {
        set fn [dict get $e function]
        set seq [dict get $e seq]
        set m [dict get $e model]
        if {[llength $fn]} {
            return [list [join [lmap {o x} $fn {string cat "$o = $x"}] {, }] [dict keys $fn]]
        }
        if {[dict exists $seq clocked_on]} {
            set q [dict get $seq q]
            set t "$q = [dict get $seq next_state] at each rising edge of [dict get $seq clocked_on] (D flip-flop)"
            set outs [list $q]
            if {[dict exists $seq qn]} { append t ", [dict get $seq qn] = !$q"; lappend outs [dict get $seq qn] }
            if {[dict exists $seq clear]} {
                set c [string trimright [dict get $seq clear] ']
                append t "; $c = 0 clears $q to 0 at once (asynchronous, active low)"
            }
            return [list $t $outs]
        }
        if {[dict exists $m kind] && [dict get $m kind] eq "latch"} {
            return [list "[dict get $m q] = [dict get $m data] while [dict get $m enable] = 1, held while [dict get $m enable] = 0 (positive-level latch)" [list [dict get $m q]]]
        }
        if {[dict exists $m kind] && [dict get $m kind] eq "icg"} {
            set g [dict get $m gclk]; set c [dict get $m clock]; set en [dict get $m enable]
            return [list "$g = $c & $en, $en latched while $c = 0 (integrated clock gate)" [list $g]]
        }
        if {$func eq "antenna"} { return [list "reverse-biased diodes from A to the rails (the router's antenna repair)" {}] }
        return [list "physical only (no logic)" {}]
    }

    proc datasheet {name} {
        variable root; variable registry; variable ds_slew; variable ds_load; variable ds_corners
        lassign [parse_name $name] func drive
        set e [dict get $registry $func]
        set kit [kit_match $name]
        set lef [view_in lef/$name.lef]
        lassign [lef_size $lef $name] w h
        set sw [hatsel::tpl::val site_w]
        set out "# $name\n\n"
        set fn [dict get $e function]
        lassign [function_text $func $e] ftext outs
        append out "Function: $ftext. "
        append out "Thick-oxide sg13_hv_nmos/sg13_hv_pmos, L 0.45 um, VDD 3.3 V. Views: `lef/$name.lef`, `verilog/$name.v`, `cdl/$name.cdl`, `lib/hs33_<corner>.lib`.\n\n"
        # area
        append out "| area | sites | um2 |\n|---|---|---|\n"
        if {$w ne ""} { append out "| $name | [expr {round($w / $sw)}] | [format %.2f [expr {$w * $h}]] |\n" }
        if {$kit ne ""} {
            lassign [lef_size [file join [kit_dir] lef sg13g2_stdcell.lef] $kit] kw kh
            if {$kw ne ""} { append out "| $kit (kit, 1.2 V) | [expr {round($kw / $sw)}] | [format %.2f [expr {$kw * $kh}]] |\n" }
        }
        # pins
        append out "\n| pin | direction | capacitance tt (pF) | capacitance ss (pF) |\n|---|---|---|---|\n"
        foreach p [dict get $e pins] {
            if {$p in {VDD VSS}} { set dir power } elseif {$p in $outs} { set dir output } else { set dir input }
            set c {}
            foreach corner $ds_corners {
                set lf [file join $root lib hs33_[dict get $::hatsel::ds_libs $corner].lib]
                lappend c [expr {[file exists $lf] && $dir eq "input" ? [f3 [hatsel::lib::pincap $lf $name $p]] : "-"}]
            }
            append out "| $p | $dir | [join $c { | }] |\n"
        }
        # timing and leakage
        append out "\nDelay and transition (ns) on the first arc at input slew $ds_slew ns and load [expr {$ds_load * 1000}] fF; leakage averaged over input states (nW).\n\n"
        append out "| | arc | rise delay | fall delay | rise tran | fall tran | leakage |\n|---|---|---|---|---|---|---|\n"
        foreach corner $ds_corners {
            set n [cell_numbers [file join $root lib hs33_[dict get $::hatsel::ds_libs $corner].lib] $name]
            if {$n eq ""} { append out "| $name $corner | not characterized | | | | | |\n"; continue }
            append out "| $name $corner | [join [lreverse [dict get $n arc]] { -> }] |"
            foreach t {cell_rise cell_fall rise_transition fall_transition} { append out " [f3 [expr {[dict exists $n $t] ? [dict get $n $t] : ""}]] |" }
            append out " [g4 [dict get $n leak]] |\n"
            if {$kit ne ""} {
                set k [cell_numbers [kit_lib $corner] $kit]
                if {$k ne ""} {
                    append out "| $kit [expr {$corner eq "tt" ? "typ 1.2 V" : "slow 1.08 V"}] | [join [lreverse [dict get $k arc]] { -> }] |"
                    foreach t {cell_rise cell_fall rise_transition fall_transition} { append out " [f3 [expr {[dict exists $k $t] ? [dict get $k $t] : ""}]] |" }
                    append out " [g4 [dict get $k leak]] |\n"
                }
            }
        }
        # flops: clocked transistor gates counted on the CDL
        set seq [dict get $e seq]
        if {[dict exists $seq clocked_on]} {
            if {[info commands ::clkgates] eq ""} { uplevel #0 [list source [file join $root checks clkgates.tcl]] }
            set r [::clkgates [cdl_file $name] $name [dict get $seq clocked_on]]
            append out "\nClocked gates (checks/clkgates.tcl on cdl/$name.cdl): [dict get $r total] ([dict get $r direct] tied to [dict get $seq clocked_on], [dict get $r local] through local clock inverters). Flop timing, power and PDP: docs/flops.md.\n"
        }
        # corner-order exceptions of the committed Liberty (tests/test_corners.tcl)
        if {[info commands ::hatsel::corners::note] eq ""} { uplevel #0 [list source [file join $root tcl corners.tcl]] }
        set note [::hatsel::corners::note [file join $root lib] $name]
        if {$note ne ""} { append out "\n$note" }
        # known limits (tcl/limits.tcl, printed by the test run as XFAIL)
        if {[info commands ::hatsel::limits::note] eq ""} { uplevel #0 [list source [file join $root tcl limits.tcl]] }
        set note [::hatsel::limits::note $name]
        if {$note ne ""} { append out "\n$note" }
        append out "\n!\[layout of $name\]($name.png)\n"
        picture $name [file join [viewdir] docs cells $name.png]
        set f [file join [viewdir] docs cells $name.md]
        atomic $f { set fh [open $path w]; puts -nonewline $fh $out; close $fh }
        return $f
    }

    # The layout picture of NAME (checks/render.py, KLayout) from its GDS.
    # While picture_batch names a file (tcl/report.tcl), the picture is only
    # listed there, and pictures_draw draws the whole list in one KLayout:
    # the same drawing, without KLayout's start-up (some 4 s) for each cell.
    variable picture_batch ""
    proc picture {name png} {
        variable root; variable picture_batch
        set gds [file join [builddir] gds $name.gds]
        if {![file exists $gds]} { fail "no layout $gds for the picture of $name: run make cells first" }
        file mkdir [file dirname $png]
        if {$picture_batch ne ""} {
            set fh [open $picture_batch a]; puts $fh [join [list $gds $name $png] \t]; close $fh
            return $png
        }
        if {[catch {exec klayout -zz -r [file join $root checks render.py] -rd gds=$gds -rd cell=$name -rd out=$png 2>@1} err]} {
            fail "KLayout could not draw $name: [lindex [split $err \n] end]"
        }
        return $png
    }
    proc pictures_draw {} {
        variable root; variable picture_batch
        set b $picture_batch; set picture_batch ""
        if {$b eq "" || ![file exists $b]} return
        set rc [catch {exec klayout -zz -r [file join $root checks render.py] -rd batch=$b 2>@1} err]
        file delete $b
        if {$rc} { fail "KLayout could not draw the pictures: [lindex [split $err \n] end]" }
    }

    # docs/library.md: every cell beside the kit's matching cell.
    proc library_report {} {
        variable root; variable ds_slew; variable ds_load
        set sw [hatsel::tpl::val site_w]
        set out "# HATSEL library against sg13g2_stdcell\n\n"
        append out "Regenerated by `make report` from lef/, lib/ and the kit's own LEF and Liberty.\n"
        append out "Delay: mean of rise and fall on each cell's first arc at input slew $ds_slew ns, load [expr {$ds_load * 1000}] fF; ours at tt (3.3 V, 25 C), the kit's at typ (1.2 V, 25 C). Leakage in nW. Ratio = ours / kit.\n\n"
        append out "| cell | sites | um2 | delay ns | leak nW | kit cell | kit um2 | kit delay ns | kit leak nW | area ratio | delay ratio |\n"
        append out "|---|---|---|---|---|---|---|---|---|---|---|\n"
        foreach c [all_cells] {
            lassign [lef_size [view_in lef/$c.lef] $c] w h
            if {$w eq ""} continue
            set a [expr {$w * $h}]
            set n [cell_numbers [file join $root lib hs33_tt_3p30V_25C.lib] $c]
            set d ""
            if {$n ne "" && [dict exists $n cell_rise] && [dict get $n cell_rise] ne "" && [dict get $n cell_fall] ne ""} {
                set d [expr {([dict get $n cell_rise] + [dict get $n cell_fall]) / 2.0}]
            }
            set l [expr {$n ne "" ? [dict get $n leak] : ""}]
            set kit [kit_match $c]
            set ka ""; set kd ""; set kl ""
            if {$kit ne ""} {
                lassign [lef_size [file join [kit_dir] lef sg13g2_stdcell.lef] $kit] kw kh
                if {$kw ne ""} { set ka [expr {$kw * $kh}] }
                set k [cell_numbers [kit_lib tt] $kit]
                if {$k ne "" && [dict exists $k cell_rise] && [dict get $k cell_rise] ne ""} { set kd [expr {([dict get $k cell_rise] + [dict get $k cell_fall]) / 2.0}] }
                if {$k ne ""} { set kl [dict get $k leak] }
            }
            set ar [expr {$ka ne "" ? [format %.2f [expr {$a / $ka}]] : "-"}]
            set dr [expr {$kd ne "" && $d ne "" ? [format %.2f [expr {$d / $kd}]] : "-"}]
            if {$ar ne "-"} { set ar [format %.2f $ar] }
            if {$dr ne "-"} { set dr [format %.2f $dr] }
            append out "| $c | [expr {round($w / $sw)}] | [format %.2f $a] | [f3 $d] | [g4 $l] | [expr {$kit eq "" ? "-" : $kit}] | [expr {$ka eq "" ? "-" : [format %.2f $ka]}] | [f3 $kd] | [g4 $kl] | $ar | $dr |\n"
        }
        set f [file join [viewdir] docs library.md]
        atomic $f { set fh [open $path w]; puts -nonewline $fh $out; close $fh }
        return $f
    }
}
