# docs/flops.md (and docs/flops_cq.svg): the library's flip-flops (fr::cells)
# side by side at tt and ss, from their extracted netlists (build/ext).
#   tclsh tcl/flops_report.tcl ?-jobs N? ?-out DIR?      (make flops-report)
# Needs PDK_ROOT, build/ext/<cell>.spice (make cells extract) and
# lib/hs33_<corner>.lib (make lib: leakage per state is read from it). A
# flop without extraction gets "not yet extracted" in its columns.
# Benches: tcl/charseq.tcl (setup, hold, clock-to-Q; the Liberty's) and
# bench/flops/measure.tcl (data-to-Q sweep, power over data activity).

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here liberty.tcl]
source [file join [file dirname $here] bench flops measure.tcl]

source [file join $here flops_paper.tcl]

proc fr_main {argv} {
    ::hatsel::check_pdk
    set o [dict create -jobs [hatsel::char::nproc] -out [file join $::hatsel::root docs] -cached 0]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { ::hatsel::fail "unknown option '$k' for flops_report; options: -jobs, -out, -cached" }
        dict set o $k $v
    }
    # -cached 1: rewrite the report from the results of the last run
    set cache [file join [::hatsel::builddir] flops report_results.tcl]
    if {[dict get $o -cached]} {
        lassign [fr::slurp $cache] have R secs
        write_report [dict get $o -out] $have $R $secs
        return
    }
    set jobs [dict get $o -jobs]
    set sl $hatsel::char::seq_dslew
    set cload $hatsel::char::seq_cload
    set t0 [::tcl::clock::milliseconds]
    set have {}
    set net [dict create]
    foreach cell $fr::cells {
        if {[catch {::hatsel::parse_name $cell}]} { continue }
        if {[catch {hatsel::char::netlist $cell ext} n]} { continue }
        # a cell the characterizer leaves out (tcl/char.tcl not_characterized)
        # has no benches here either: its columns say so
        if {[dict get [hatsel::char::cell_info $cell] kind] eq "unsupported"} { continue }
        lappend have $cell
        dict set net $cell $n
    }
    # ---- stage 1: constraints, clock-to-Q, power ----------------------------
    set jl {}; set meta {}
    foreach cell $have {
        set info [hatsel::char::cell_info $cell]
        foreach c $fr::corners {
            set cinfo [hatsel::char::corner $c]
            set dir [hatsel::char::rundir $c]
            set n [dict get $net $cell]
            foreach kind {setup_rise setup_fall hold_rise hold_fall} {
                set deck fr_${cell}_$kind.sp
                hatsel::char::write_file $dir/$deck [hatsel::char::seq_deck_con $info $cinfo $n $kind [list [list p $sl $sl]]]
                lappend jl [dict create dir $dir deck $deck]; lappend meta [list $cell $c con $kind]
            }
            set deck fr_${cell}_cq.sp
            hatsel::char::write_file $dir/$deck [hatsel::char::seq_deck_cq $info $cinfo $n [list [list p $sl [expr {$cload * [dict get $info cscale]}]]] 1.0]
            lappend jl [dict create dir $dir deck $deck]; lappend meta [list $cell $c cq ""]
            foreach a $flopmeas::activities {
                foreach st {0 1} {
                    set deck fr_${cell}_pw_${a}_$st.sp
                    hatsel::char::write_file $dir/$deck [flopmeas::deck_power $info $cinfo $n $a $st $sl]
                    lappend jl [dict create dir $dir deck $deck]; lappend meta [list $cell $c pw [list $a $st]]
                }
            }
        }
    }
    set R [dict create]
    foreach m $meta log [hatsel::char::run_jobs $jl $jobs] {
        lassign $m cell c what arg
        set V [dict get [hatsel::char::corner $c] vdd]
        switch $what {
            con {
                set rg [expr {[string match setup* $arg] ? $hatsel::char::seq_setup_range : $hatsel::char::seq_hold_range}]
                dict set R $cell,$c,$arg [lindex [dict get [hatsel::char::seq_parse_bisect $log "$cell $c $arg" [dict create p $rg]] p] 1]
            }
            cq {
                set p [hatsel::char::seq_reduce_cq [dict get [hatsel::char::seq_parse_cq $log "$cell $c cq"] p] $V $cload]
                if {![dict get $p settled]} { ::hatsel::fail "$cell $c: clock-to-Q bench did not settle" }
                dict set R $cell,$c,cq_rise [dict get $p rise delay]
                dict set R $cell,$c,cq_fall [dict get $p fall delay]
            }
            pw {
                lassign $arg a st
                dict set R $cell,$c,pw,$a,$st [flopmeas::parse_power $log "$cell $c power $a"]
            }
        }
    }
    # ---- stage 2: clock-to-Q over D arrival (data-to-Q), around the setup ---
    set jl {}; set meta {}
    foreach cell $have {
        set info [hatsel::char::cell_info $cell]
        foreach c $fr::corners {
            set cinfo [hatsel::char::corner $c]
            set dir [hatsel::char::rundir $c]
            foreach e {rise fall} {
                set s [dict get $R $cell,$c,setup_$e]
                # 20 ps steps from setup + 0.8 ns, 2 ps steps from setup + 0.06 ns
                # down to setup - 0.1 ns (past the failing edge)
                set xs {}
                for {set k 40} {$k >= 4} {incr k -1} { lappend xs [format %.4f [expr {$s + $k * 0.02}]] }
                for {set k 30} {$k >= -50} {incr k -1} { lappend xs [format %.4f [expr {$s + $k * 0.002}]] }
                lassign [flopmeas::deck_sweep $info $cinfo [dict get $net $cell] setup_$e $sl $sl $xs] d tc V qe
                set deck fr_${cell}_sweep_$e.sp
                hatsel::char::write_file $dir/$deck $d
                lappend jl [dict create dir $dir deck $deck]; lappend meta [list $cell $c $e $tc $V $qe]
            }
        }
    }
    foreach m $meta log [hatsel::char::run_jobs $jl $jobs] {
        lassign $m cell c e tc V qe
        set pts [flopmeas::parse_sweep $log $tc $V $qe "$cell $c sweep $e"]
        if {![llength $pts]} { ::hatsel::fail "$cell $c: no clean capture in the D-arrival sweep" }
        set best [lindex [lsort -real -index 2 $pts] 0]
        set low [lindex [lsort -real -index 0 $pts] 0]
        dict set R $cell,$c,sweep_$e $pts
        dict set R $cell,$c,dq_$e [lindex $best 2]
        dict set R $cell,$c,dqx_$e [lindex $best 0]
        # the minimum must lie inside the swept range, above the last capture
        dict set R $cell,$c,dqedge_$e [expr {[lindex $best 0] == [lindex $low 0]}]
    }
    set secs [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    file mkdir [file dirname $cache]
    hatsel::char::write_file $cache [list $have $R $secs]
    write_report [dict get $o -out] $have $R $secs
}

proc write_report {out have R secs} {
    set sl $hatsel::char::seq_dslew
    set cload $hatsel::char::seq_cload
    set p [expr {int(round(100 * $hatsel::char::seq_pushout))}]
    set cols {}
    foreach cell $fr::cells { foreach c $fr::corners { lappend cols [list $cell $c] } }
    set hdr "| | [join [lmap x $cols {format "%s %s" [string map {hs33_ ""} [lindex $x 0]] [lindex $x 1]}] { | }] |"
    set sep "|---|[string repeat ---| [llength $cols]]"
    proc val {R have cell c key {p 3}} {
        if {$cell ni $have} { return [fr::absent $cell] }
        return [fr::f [dict get $R $cell,$c,$key] $p]
    }
    set t1 [fr::paper_table1]
    set ti [fr::paper_tab "TABLE I COMPARISON" "FF Designs"]
    set tiv [fr::paper_tab "TABLE IV SWITCHING" "S.A."]
    set p0 [lindex $fr::papers 0]
    set p1 [lindex $fr::papers 1]

    set s "# Flip-flops: [join $fr::cells {, }]\n\n"
    append s "Generated by `make flops-report` (`tclsh tcl/flops_report.tcl`); do not edit by hand.\n"
    append s "Netlists: Magic extraction `build/ext/<cell>.spice` (with parasitic capacitance).\n"
    append s "Circuits: docs/flops_circuit.md. Liberty tables of the same benches: docs/char.md.\n\n"
    append s "Conditions: tt = mos_tt 3.30 V 25 C, ss = mos_ss 3.00 V 125 C (cornerMOShv.lib). D and CLK are ideal\n"
    append s "linear ramps of [format %.2f $sl] ns (20-80 %), Q is loaded with [format %.0f [expr {$cload * 1000}]] fF; times are 50 % to 50 %.\n\n"
    append s "## Definitions\n\n"
    append s "The two papers tabulate setup, hold, clock-to-Q (C-Q) and data-to-Q (D-Q) delay but do not define\n"
    append s "them ($p0 Sec. IV and Table 1; $p1 Sec. III and Table I). The first paper's reference \[5\]\n"
    append s "(Oklobdzija et al., *Digital System Clocking*, $p0 reference list) gives the standard definitions used here:\n\n"
    append s "- **clock-to-Q**: CLK 50 % to Q 50 %, D settled long before the edge (here: since the start of a [format %g $hatsel::char::seq_tlow] ns low\n  phase; hs33_dff17's clock-to-Q depends on the low phase's length, docs/char.md);\n"
    append s "- **data-to-Q**: D 50 % to Q 50 %; as D arrives later, clock-to-Q grows and data-to-Q = (D-to-CLK time) + clock-to-Q\n"
    append s "  has a minimum: that minimum is the D-Q delay, and the D-to-CLK time at the minimum is the *optimum setup*;\n"
    append s "- **setup** (this report and the Liberty `setup_rising` tables): the smallest D-to-CLK time at which Q is still\n"
    append s "  right and clock-to-Q is at most $p % above its nominal value (the **$p % clock-to-Q push-out criterion**);\n"
    append s "- **hold** (`hold_rising`): the smallest CLK-to-D-change time after the edge by the same $p % push-out criterion\n"
    append s "  (negative: D may change before the clock edge);\n"
    append s "- **D rise / D fall**: the edge of D being set up (Q rises / falls); for hold, the edge of D after the clock.\n\n"
    append s "Setup and hold are bisected inside one ngspice process to 2 ps or better (tcl/charseq.tcl); the optimum setup\n"
    append s "(D-Q minimum) is read from a sweep of the D arrival in 2 ps steps near the setup (bench/flops/measure.tcl).\n\n"

    append s "## Timing and power\n\n"
    append s "$hdr\n$sep\n"
    set rows [list \
        "setup, D rise (ns)" setup_rise "setup, D fall (ns)" setup_fall \
        "hold, D rise (ns)" hold_rise "hold, D fall (ns)" hold_fall \
        "clock-to-Q, Q rise (ns)" cq_rise "clock-to-Q, Q fall (ns)" cq_fall \
        "data-to-Q (minimum), Q rise (ns)" dq_rise "data-to-Q (minimum), Q fall (ns)" dq_fall \
        "optimum setup (at the D-Q minimum), D rise (ns)" dqx_rise \
        "optimum setup (at the D-Q minimum), D fall (ns)" dqx_fall]
    foreach {label key} $rows {
        set line "| $label |"
        foreach x $cols { append line " [val $R $have {*}$x $key 3] |" }
        append s "$line\n"
    }
    # power at 50 % activity, PDP
    set line "| average power, 100 MHz, 50 % data activity, VDD + CLK and D inputs (uW) |"
    foreach x $cols {
        lassign $x cell c
        if {$cell ni $have} { append line " [fr::absent $cell] |"; continue }
        set pw [pavg $R $cell $c 0.5]
        append line " [fr::f [expr {([lindex $pw 0] + [lindex $pw 1]) * 1e6}] 2] |"
    }
    append s "$line\n"
    foreach {label k} {"PDP C-Q = mean clock-to-Q x power (fJ)" cq "PDP D-Q = mean data-to-Q x power (fJ)" dq} {
        set line "| $label |"
        foreach x $cols {
            lassign $x cell c
            if {$cell ni $have} { append line " [fr::absent $cell] |"; continue }
            set pw [expr {[::tcl::mathop::+ {*}[pavg $R $cell $c 0.5]] * 1e6}]
            set d [expr {([dict get $R $cell,$c,${k}_rise] + [dict get $R $cell,$c,${k}_fall]) / 2.0}]
            append line " [fr::f [expr {$d * $pw}] 1] |"
        }
        append s "$line\n"
    }
    # the papers' figures: context only, other processes and supplies
    append s "\n### Context only: the papers' figures (18 nm FinFET at 0.8 V, 2 GHz; 65 nm at 0.7 V, 500 MHz)\n\n"
    set ctx [list "17T \[$p0 Table 1\]" t1 PROPOSED "LRFF \[$p0 Table 1\]" t1 LRFF "TGFF \[$p0 Table 1\]" t1 TGFF \
        "TGFF \[$p1 Table I\]" ti TGFF "TCFF \[$p1 Table I\]" ti TCFF "LRFF \[$p1 Table I\]" ti LRFF]
    append s "| |[join [lmap {l t c} $ctx {set l}] { |}] |\n|---|[string repeat ---| [expr {[llength $ctx] / 3}]]\n"
    foreach {label r1 r2} {"transistors" "Number of transistors" "Number of Transistors" "setup (ps)" "Setup (ps)" "SetupTime*" \
            "hold (ps)" "Hold (ps)" "Hold Time*" "clock-to-Q (ps)" "C _Q (ps)" "Clock to Q*" "data-to-Q (ps)" "D _Q (ps)" "Data to Q*" \
            "average power (uW)" "Avg power*" "Average power*" "PDP C-Q (fJ / aJ)" "PDP _{C-Q}*" "PDP <sub>CQ*" \
            "PDP D-Q (fJ)" "PDP _{D-Q}*" "*PDF_{DQ}*"} {
        set line "| $label |"
        foreach {l t c} $ctx { append line " [fr::pv [set $t] [expr {$t eq "t1" ? $r1 : $r2}] $c] |" }
        append s "$line\n"
    }
    append s "\nPDP C-Q: fJ in $p0 Table 1, aJ in $p1 Table I.\n"
    append s "\nPower: all the energy the cell draws, from VDD and from the ideal CLK and D sources (their gate charge);\n"
    append s "Q carries 10 fF. The split is in the next table. The papers' figures above are context,\n"
    append s "not targets. Clock-to-Q and data-to-Q in the PDP rows are the means of the rise and fall values.\n\n"

    append s "## Average power at 100 MHz over data activity (uW)\n\n"
    append s "Activity: fraction of clock cycles in which D changes ($p1 Sec. III, Table IV); D changes at the falling\n"
    append s "clock edge; 16 measured cycles, mean of the runs starting with D = 0 and D = 1. First number: total (as above);\n"
    append s "in brackets: from VDD / from the CLK and D sources. Energy fed by the clock through the gate capacitance can\nflow on into VDD, so the VDD share alone can be negative (hs33_dff17, no data activity).\n\n"
    append s "| activity |[join [lmap x $cols {format " %s %s" [string map {hs33_ ""} [lindex $x 0]] [lindex $x 1]}] { |}] | context only (65 nm): TGFF \[$p1 Table IV\] |\n"
    append s "|---|[string repeat ---| [llength $cols]]---|\n"
    foreach a $flopmeas::activities {
        set pct [format %g [expr {$a * 100}]]
        set line "| $pct % |"
        foreach x $cols {
            lassign $x cell c
            if {$cell ni $have} { append line " [fr::absent $cell] |"; continue }
            lassign [pavg $R $cell $c $a] pdd pin
            append line " [fr::f [expr {($pdd + $pin) * 1e6}] 2] ([fr::f [expr {$pdd * 1e6}] 2] / [fr::f [expr {$pin * 1e6}] 2]) |"
        }
        append line " [fr::pv $tiv "${pct}%" TGFF] |"
        append s "$line\n"
    }

    append s "\n## Leakage per state (nW, from lib/hs33_<corner>.lib)\n\n"
    append s "| state (CLK D Q) |[join [lmap x $cols {format " %s %s" [string map {hs33_ ""} [lindex $x 0]] [lindex $x 1]}] { |}] |\n"
    append s "|---|[string repeat ---| [llength $cols]]\n"
    set leak [dict create]
    foreach x $cols {
        lassign $x cell c
        set lib [file join $::hatsel::root lib hs33_[hatsel::char::corner_name $c].lib]
        set body [expr {[file readable $lib] ? [hatsel::lib::cell $lib $cell] : ""}]
        foreach g [hatsel::lib::groups $body leakage_power] {
            dict set leak $cell,$c,[string trim [hatsel::lib::attr $g when] \"] [hatsel::lib::attr $g value]
        }
        dict set leak $cell,$c,mean [expr {$body eq "" ? "" : [hatsel::lib::attr $body cell_leakage_power]}]
    }
    foreach st [hatsel::char::states {CLK D Q}] {
        set w [hatsel::char::when_of $st]
        set line "| [join [dict values $st] { }] |"
        foreach x $cols {
            lassign $x cell c
            if {$cell ni $have} { append line " [fr::absent $cell] |"; continue }
            append line " [expr {[dict exists $leak $cell,$c,$w] ? [format %.3g [dict get $leak $cell,$c,$w]] : "not in lib"}] |"
        }
        append s "$line\n"
    }
    set line "| mean (cell_leakage_power) |"
    foreach x $cols {
        lassign $x cell c
        if {$cell ni $have} { append line " [fr::absent $cell] |"; continue }
        set v [dict get $leak $cell,$c,mean]
        append line " [expr {$v eq "" ? "not in lib" : [format %.3g $v]}] |"
    }
    append s "$line\n"

    append s "\n## Area and clock load\n\n"
    set kitlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    append s "| cell | transistors | sites | width x height (um) | area (um2) | CLK gates (checks/clkgates.tcl) | context only: layout area \[$p1 Table I\] |\n|---|---|---|---|---|---|---|\n"
    foreach cell $fr::cells {
        set lef [file join $::hatsel::root lef $cell.lef]
        set cdl [file join $::hatsel::root cdl $cell.cdl]
        set nt [regexp -all -line {^M} [fr::slurp $cdl]]
        if {[catch {exec tclsh [file join $::hatsel::root checks clkgates.tcl] $cdl} g]} { set g "error: $g" }
        regsub {^\S+: } $g {} g
        if {[file readable $lef]} {
            lassign [fr::lef_size $lef $cell] w h site
            set sw [fr::site_width [file join $::hatsel::root lef hs33.lef] $site]
            set sites [expr {round($w / $sw)}]
            set pc {hs33_tgff24 TGFF hs33_lrff19 LRFF hs33_tcff21 TCFF}
            set ctx [expr {[dict exists $pc $cell] ? "[dict get $pc $cell]: [fr::pv $ti {Layout Area*} [dict get $pc $cell]]" : "no column"}]
            append s "| $cell | $nt | $sites ($site) | $w x $h | [fr::f [expr {$w * $h}] 2] | $g | $ctx |\n"
        } else { append s "| $cell | $nt | no LEF | | | $g | |\n" }
    }
    lassign [fr::lef_size $kitlef $fr::kit_cell] w h site
    set sw [fr::site_width $kitlef $site]
    append s "| $fr::kit_cell (kit, 1.2 V, with reset) | - | [expr {round($w / $sw)}] ($site) | $w x $h | [fr::f [expr {$w * $h}] 2] | - | |\n"
    append s "\nKit cell read from `\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` (thin oxide, not\n"
    append s "a 3.3 V cell: a size reference only). The TGFF's Table I area cell is empty in the text copy.\n"

    append s "\n## Clock-to-Q over D arrival (tt, D rise)\n\n!\[clock-to-Q vs D arrival\](flops_cq.svg)\n\n"
    append s "Clock-to-Q against the D-to-CLK time (`flops_cq.svg`); the marks are the setup by the $p % push-out\n"
    append s "criterion (the Liberty's) and the data-to-Q minimum (optimum setup).\n"
    foreach cell $fr::cells {
        foreach c $fr::corners {
            if {$cell in $have && [dict get $R $cell,$c,dqedge_rise] + [dict get $R $cell,$c,dqedge_fall]} {
                append s "\nNOTE: $cell $c: the data-to-Q minimum lies at the last clean capture of the sweep (a cliff, not a smooth minimum).\n"
            }
        }
    }
    set miss {}
    foreach x $fr::cells { if {$x ni $have && [fr::absent $x] ne "not characterized"} { lappend miss $x } }
    if {[llength $miss]} {
        append s "\nNot yet extracted: [join $miss {, }]. Regenerate with `make cells extract && make lib && make flops-report`.\n"
    }
    ::hatsel::atomic [file join $out flops.md] { hatsel::char::write_file $path $s }
    ::hatsel::atomic [file join $out flops_cq.svg] { hatsel::char::write_file $path [svg $R $have] }
    puts "hatsel: wrote [file join $out flops.md], [file join $out flops_cq.svg] ([format %.0f $secs] s)"
}

# mean over the two starting values of D: {P_vdd P_in} (W)
proc pavg {R cell c a} {
    lassign [dict get $R $cell,$c,pw,$a,0] d0 i0
    lassign [dict get $R $cell,$c,pw,$a,1] d1 i1
    return [list [expr {($d0 + $d1) / 2.0}] [expr {($i0 + $i1) / 2.0}]]
}

# clock-to-Q (ns) against D-to-CLK time (ns), tt, D rise, both cells
proc svg {R have} {
    set W 600; set H 340; set ml 60; set mr 190; set mt 20; set mb 45
    set series {}
    foreach cell $fr::cells col {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e} {
        if {$cell ni $have} continue
        lappend series $cell $col [dict get $R $cell,tt,sweep_rise] [dict get $R $cell,tt,setup_rise] [dict get $R $cell,tt,dqx_rise]
    }
    set xs {}; set ys {}
    foreach {cell col pts su dx} $series { foreach p $pts { lappend xs [lindex $p 0]; lappend ys [lindex $p 1] } }
    set s "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"11\">\n"
    append s "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    if {![llength $xs]} { return "$s<text x=\"20\" y=\"40\">no extracted flop</text>\n</svg>\n" }
    set x0 [expr {floor([tcl::mathfunc::min {*}$xs] * 10) / 10.0}]
    set x1 [expr {ceil([tcl::mathfunc::max {*}$xs] * 10) / 10.0}]
    set y0 0.0
    set y1 [expr {ceil([tcl::mathfunc::max {*}$ys] * 2.0 * 10) / 10.0}]
    set y1 [expr {min($y1, 2.0 * [tcl::mathfunc::min {*}$ys] + 0.5)}]
    set pw [expr {$W - $ml - $mr}]; set ph [expr {$H - $mt - $mb}]
    proc X {x} { upvar x0 x0 x1 x1 ml ml pw pw; format %.1f [expr {$ml + ($x - $x0) / ($x1 - $x0) * $pw}] }
    proc Y {y} { upvar y0 y0 y1 y1 mt mt ph ph; format %.1f [expr {$mt + $ph - (min($y, $y1) - $y0) / ($y1 - $y0) * $ph}] }
    append s "<rect x=\"$ml\" y=\"$mt\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>\n"
    for {set k 0} {$k <= 5} {incr k} {
        set xv [expr {$x0 + $k * ($x1 - $x0) / 5.0}]
        set yv [expr {$y0 + $k * ($y1 - $y0) / 5.0}]
        append s "<text x=\"[X $xv]\" y=\"[expr {$H - $mb + 15}]\" text-anchor=\"middle\">[format %.2f $xv]</text>\n"
        append s "<text x=\"[expr {$ml - 5}]\" y=\"[expr {[Y $yv] + 4}]\" text-anchor=\"end\">[format %.2f $yv]</text>\n"
    }
    append s "<text x=\"[expr {$ml + $pw / 2}]\" y=\"[expr {$H - 8}]\" text-anchor=\"middle\">D 50 % before CLK 50 % (ns), tt, D rise</text>\n"
    append s "<text x=\"14\" y=\"[expr {$mt + $ph / 2}]\" text-anchor=\"middle\" transform=\"rotate(-90 14 [expr {$mt + $ph / 2}])\">clock-to-Q (ns)</text>\n"
    set ly [expr {$mt + 10}]
    foreach {cell col pts su dx} $series {
        set path {}
        foreach p [lsort -real -index 0 $pts] { lappend path "[expr {[llength $path] ? "L" : "M"}] [X [lindex $p 0]] [Y [lindex $p 1]]" }
        append s "<path fill=\"none\" stroke=\"$col\" stroke-width=\"1.5\" d=\"[join $path { }]\"/>\n"
        foreach {xv lab dash} [list $su "setup ($::hatsel::char::seq_pushout push-out)" "4,3" $dx "D-Q minimum" "1,2"] {
            append s "<line x1=\"[X $xv]\" y1=\"$mt\" x2=\"[X $xv]\" y2=\"[expr {$mt + $ph}]\" stroke=\"$col\" stroke-dasharray=\"$dash\"/>\n"
        }
        append s "<text x=\"[expr {$ml + $pw + 8}]\" y=\"$ly\" fill=\"$col\">[string map {hs33_ ""} $cell]</text>\n"
        append s "<text x=\"[expr {$ml + $pw + 8}]\" y=\"[expr {$ly + 13}]\" fill=\"$col\">setup [format %.3f $su] (dashed)</text>\n"
        append s "<text x=\"[expr {$ml + $pw + 8}]\" y=\"[expr {$ly + 26}]\" fill=\"$col\">D-Q min at [format %.3f $dx] (dotted)</text>\n"
        incr ly 50
    }
    append s "</svg>\n"
    return $s
}

if {[catch {fr_main $argv} err]} {
    puts stderr $err
    exit 1
}
exit 0
