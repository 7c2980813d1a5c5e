# HATSEL views: extraction netlists, LEF, Verilog. Each writer builds into a
# temporary file and renames it (hatsel::atomic).
namespace eval hatsel {

    proc cdl_file {name} { variable root; file join $root cdl $name.cdl }

    # Where committed views are written: the repo, or $HATSEL_VIEWS (tests
    # regenerate into build/ and compare).
    proc viewdir {} {
        variable root
        if {[info exists ::env(HATSEL_VIEWS)] && $::env(HATSEL_VIEWS) ne ""} {
            return [file normalize $::env(HATSEL_VIEWS)]
        }
        return $root
    }

    # Pin order of the hand-written CDL (the reference for every netlist).
    proc cdl_pins {name} {
        set f [cdl_file $name]
        if {![file exists $f]} { fail "no CDL for '$name' (expected $f)" }
        set fh [open $f]; set txt [read $fh]; close $fh
        foreach line [split $txt \n] {
            if {[string match -nocase ".subckt $name *" $line]} { return [lrange $line 2 end] }
        }
        fail "$f has no .SUBCKT $name"
    }

    # Make sure cell NAME is in memory (build it if Magic does not know it).
    proc ensure {name} {
        if {[lsearch -exact [cellname list allcells] $name] < 0} {
            set mag [file join [magdir] $name.mag]
            if {[file exists $mag]} {
                load [file rootname $mag] -silent
            } else {
                cell $name
            }
        }
        load $name -silent
    }

    # Extract NAME with Magic. Writes build/ext/NAME.spice for simulation
    # (parasitic capacitances, kit subcircuit calls, ports in CDL order, the
    # NWell and substrate nodes tied to VDD and VSS as the row's taps tie
    # them) and build/ext/NAME.lvs.spice (ngspice(lvs) style, for netgen).
    proc netlist {name} {
        check_pdk
        parse_name $name
        ensure $name
        set dir [file join [builddir] ext]
        file mkdir $dir
        set tdir [file join $dir .tmp.[pid]]
        file mkdir $tdir
        extract path $tdir
        extract style ngspice(lvs)
        extract all
        ext2spice lvs
        ext2spice -p $tdir -o [file join $tdir lvs.spice]
        # simulation netlist: the default style, with every coupling capacitance
        extract style ngspice()
        extract all
        ext2spice default
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice -p $tdir -o [file join $tdir sim.spice]
        set pins [cdl_pins $name]
        atomic [file join $dir $name.spice] {
            set fh [open [file join $tdir sim.spice]]; set txt [read $fh]; close $fh
            set out {}; set devs {}; set caps {}
            foreach line [split $txt \n] {
                if {[string match ".subckt $name *" $line]} {
                    set have [lrange $line 2 end]
                    foreach p $pins {
                        if {$p ni $have} { fail "extracted $name has no port $p (ports: $have)" }
                    }
                    set line ".subckt $name $pins"
                } elseif {[regexp {^[XC]} $line]} {
                    regsub -all {\mw_[^ ]*#} $line VDD line
                    regsub -all {\msub\M} $line VSS line
                    # a capacitor between two nodes now on one rail is gone
                    if {[regexp {^C\S+ (\S+) (\S+) (.*)$} $line -> a b v]} {
                        if {$a eq $b} continue
                        # canonical: nodes in order, so reruns give one text
                        lappend caps [concat [lsort [list $a $b]] [list $v]]
                        continue
                    }
                    lappend devs [lrange $line 1 end]
                    continue
                } elseif {$line eq ".ends"} {
                    # Magic lists elements in no fixed order: sort them and
                    # number them afresh, so the same layout always gives the
                    # same netlist (and the same Liberty)
                    set k 0
                    foreach d [lsort $devs] { lappend out "X$k [join $d]"; incr k }
                    set k 0
                    foreach c [lsort $caps] { lappend out "C$k [join $c]"; incr k }
                }
                lappend out $line
            }
            set fh [open $path w]; puts $fh [join $out \n]; close $fh
        }
        # the LVS-style netlist for netgen: wells tied as in the row, too
        atomic [file join $dir $name.lvs.spice] {
            set fh [open [file join $tdir lvs.spice]]; set txt [read $fh]; close $fh
            regsub -all {\mw_[^ \n]*#} $txt VDD txt
            regsub -all {\msub\M} $txt VSS txt
            set fh [open $path w]; puts -nonewline $fh $txt; close $fh
        }
        file delete -force $tdir
        return [file join $dir $name.spice]
    }

    # LEF of NAME: lef/NAME.lef (pins are the labelled Metal1 shapes, the
    # rest obstruction).
    proc write_lef {name} {
        variable root
        ensure $name
        set f [file join [viewdir] lef $name.lef]
        atomic $f { lef write $path -pinonly }
        return $f
    }

    # Liberty-style function (! & | ^) to a Verilog expression.
    proc verilog_expr {e} {
        if {$e eq "1"} { return "1'b1" }
        if {$e eq "0"} { return "1'b0" }
        return [string map {! ~} $e]
    }

    # ---- timing of the Verilog models, read from the typ Liberty ----------
    # The one setting the models' timing comes from (README, "Verilog
    # models"): LIB the Liberty (typ; `make lib` rewrites the models after
    # it); SLEW (ns, 20-80 %) and LOAD (pF) the point of every specify path
    # delay, its arc's cell_rise / cell_fall there: 0.15 ns and 10 fF, index
    # points of the delay tables (each value a table entry) and the
    # datasheets' point; CHECK_SLEW (ns) the slowest edge the timing-check
    # limits cover (verilog_limit).
    variable verilog_point {lib lib/hs33_tt_3p30V_25C.lib slew 0.15 load 0.010 check_slew 0.6}
    proc verilog_lib {} {
        variable root; variable verilog_point
        file join $root [dict get $verilog_point lib]
    }

    # Limit of a timing check from constraint table TB {index_1 index_2
    # values} (ns): the largest value over every constrained and related slew
    # from the table's smallest index up to CHECK_SLEW. The table is
    # bilinear, so that is the largest of its grid points inside the square
    # and of its values on the square's CHECK_SLEW edges. Why: the limit
    # must hold for the edges a design of these cells has, and a check at
    # one slew would pass a data edge that a slower or faster one makes
    # fail (hs33_dff17's setup for D rising: 0.39 ns at 0.15 ns, 0.83 ns at
    # 0.6 ns; for D falling 0.81 ns at 20 ps, 0.72 ns at 0.6 ns). The cells'
    # outputs make 0.03 ns (hs33_clkbuf_16) to 0.5 ns (a drive-1 cell into
    # 40 fF); the slews of a routed design of them are measured by every
    # make block (docs/block.md, "Input-pin slews": per pin class, and the
    # pins above 0.6 ns by name). 0.6 ns, a table index, lies well above
    # the clock pins' slews but not above every data pin's: for a pin
    # beyond it the limit is the table's at 0.6 ns, not at its slew, and
    # STA judges that edge with the real slew. The 2.5 ns column
    # (hs33_dff17's setup 3.0 ns) is an overloaded net's, whose limits
    # would flag good designs; such edges are STA's to judge with the real
    # slews. A limit <= 0 has no window on its side of the edge and
    # is not checked: a negative hold lies inside the setup window, a
    # negative recovery inside the removal window (the two windows add up to
    # a positive width), so the opposite check already flags what the model,
    # which takes its inputs at the edge, gets wrong there.
    proc verilog_limit {tb} {
        variable verilog_point
        set s [dict get $verilog_point check_slew]
        lassign $tb i1 i2 vals
        set xs [list $s]; foreach x $i1 { if {$x < $s} { lappend xs $x } }
        set ys [list $s]; foreach y $i2 { if {$y < $s} { lappend ys $y } }
        set m ""
        foreach x $xs { foreach y $ys {
            set v [hatsel::lib::interp2 $i1 $i2 $vals $x $y]
            if {$m eq "" || $v > $m} { set m $v }
        } }
        return [format %.5f $m]
    }

    # Specify path lines of CELL in LIB: for each {RELATED PIN TEXT} one line
    # per Liberty timing group of that arc (a when-conditioned arc gives
    # state-dependent paths "if (cond) TEXT"), valued (rise, fall) from its
    # cell_rise and cell_fall at the point, or (v) where the arc has one edge
    # (a clear). An arc the Liberty lacks stops the writer.
    proc verilog_paths {cell paths {lib ""}} {
        variable verilog_point
        if {$lib eq ""} { set lib [verilog_lib] }
        set s [dict get $verilog_point slew]; set c [dict get $verilog_point load]
        set out {}
        foreach p $paths {
            lassign $p rel pin text
            set n 0
            foreach tg [hatsel::lib::timings $lib $cell $pin $rel] {
                set v {}
                foreach t {cell_rise cell_fall} {
                    set tb [hatsel::lib::table $tg $t]
                    if {$tb ne ""} { lappend v [format %.5f [hatsel::lib::interp2 {*}$tb $s $c]] }
                }
                if {![llength $v]} continue
                set w [hatsel::lib::attr $tg when]
                lappend out "    [expr {$w ne "" ? "if ([verilog_expr $w]) " : ""}]$text = ([join $v {, }]);"
                incr n
            }
            if {!$n} { fail "$cell: no $rel -> $pin delay in $lib (make lib)" }
        }
        return $out
    }

    # The timing checks of sequential CELL in LIB, one dict each {kind ref
    # redge data dedge lim src}: every setup/hold/recovery/removal table on
    # an input pin (rise_constraint: the pin rising, fall_constraint:
    # falling; *_rising: against the related pin's rising edge), limit by
    # verilog_limit, and every min_pulse_width_high/low (kind width, ref =
    # data = the pin). A lim <= 0 is kept: the model writes it as a comment.
    proc verilog_checks {cell ins {lib ""}} {
        if {$lib eq ""} { set lib [verilog_lib] }
        set out {}
        foreach p $ins {
            set pb [hatsel::lib::pin $lib $cell $p]
            foreach tg [hatsel::lib::groups $pb timing] {
                set tt [hatsel::lib::attr $tg timing_type]
                if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt -> kind e]} continue
                if {[hatsel::lib::attr $tg when] ne ""} { fail "$cell: $p's $tt arc has a when condition, which the Verilog writer does not check" }
                set ref [hatsel::lib::attr $tg related_pin]
                foreach t {rise_constraint fall_constraint} de {posedge negedge} {
                    set tb [hatsel::lib::table $tg $t]
                    if {$tb eq ""} continue
                    lappend out [dict create kind $kind ref $ref redge [expr {$e eq "rising" ? "posedge" : "negedge"}] \
                        data $p dedge $de lim [verilog_limit $tb] src "$tt $t"]
                }
            }
            foreach a {min_pulse_width_high min_pulse_width_low} e {posedge negedge} {
                set v [hatsel::lib::attr $pb $a]
                if {$v ne ""} { lappend out [dict create kind width ref $p redge $e data $p dedge $e lim [format %.5f $v] src $a] }
            }
        }
        return $out
    }

    # The timing-check part of a model from CHECKS (verilog_checks), COND an
    # input gating the checks of the other pins (the active-low clear) or "".
    # Returns {specparams specify icarus}: the limits as module specparams
    # (the specify checks and the Icarus code read the same numbers), the
    # specify checks (a limit <= 0 as a comment), and for Icarus, which
    # parses specify timing checks but never runs them, the same checks in
    # behavioural code under __ICARUS__: each violation prints one line
    # naming the check and toggles the notifier, as a simulator running the
    # specify checks does. Only one of the two runs in any simulator, so a
    # violation is reported once. An event at the very instant of the
    # reference edge is after it for hold and removal: in a zero-delay
    # simulation a flop's Q, and what it drives, changes in the time step of
    # the edge that made it (a shift register would fail every hold check
    # otherwise); a setup, recovery or width window includes the instant.
    # Events at time 0 (a simulation's initialization, x to a level) start
    # no window.
    proc verilog_check_lines {checks cond} {
        variable verilog_point
        set cs [dict get $verilog_point check_slew]
        set par {}; set spec {}; set blocks [dict create]; set stamps {}
        foreach c $checks {
            dict with c {}
            set sfx [expr {$kind eq "width" ? ($dedge eq "posedge" ? "high" : "low") : ($dedge eq "posedge" ? "rise" : "fall")}]
            set name t${kind}_${data}_$sfx
            set g [expr {$cond ne "" && $cond ni [list $ref $data] ? " &&& $cond" : ""}]
            switch $kind {
                setup    { set a "$dedge $data, $redge $ref$g"; set first [list $data $dedge]; set last [list $ref $redge] }
                hold     { set a "$redge $ref$g, $dedge $data"; set first [list $ref $redge]; set last [list $data $dedge] }
                recovery { set a "$dedge $data, $redge $ref"; set first [list $data $dedge]; set last [list $ref $redge] }
                removal  { set a "$dedge $data, $redge $ref"; set first [list $ref $redge]; set last [list $data $dedge] }
                width    { set a "$dedge $data$g"; set first [list $data $dedge]
                           set last [list $data [expr {$dedge eq "posedge" ? "negedge" : "posedge"}]] }
            }
            if {$lim <= 0} {
                lappend spec "    // no \$$kind\($a\): the Liberty's $src is $lim ns at most (slews up to $cs ns): no window"
                continue
            }
            lappend par "$name = $lim"
            lappend spec "    \$$kind\($a, $name[expr {$kind eq "width" ? ", 0" : ""}], notifier);"
            set ts "t_[lindex $first 0]_[expr {[lindex $first 1] eq "posedge" ? "rise" : "fall"}]"
            if {$ts ni $stamps} { lappend stamps $ts }
            set dt "\$realtime - $ts"
            set when [expr {$kind in {hold removal} ? "$dt > 0 && $dt < $name" : "$dt < $name"}]
            if {$g ne ""} { set when "$cond && $when" }
            dict lappend blocks $last "    if ($when) begin" \
                "      \$display(\"%t %m: \$$kind\($a\) violation: %0.5f ns from [join $first { }] to [join $last { }], limit %0.5f ns\", \$realtime, $dt, $name);" \
                "      notifier = ~notifier;" "    end"
            if {![dict exists $blocks $first]} { dict set blocks $first {} }
        }
        set ica {}
        if {[llength $stamps]} { lappend ica "  realtime [join [lmap t $stamps {string cat $t " = -1.0e9"}] {, }];" }
        dict for {ev lines} $blocks {
            lassign $ev sig e
            set ts "t_${sig}_[expr {$e eq "posedge" ? "rise" : "fall"}]"
            if {$ts in $stamps} { lappend lines "    if (\$realtime > 0) $ts = \$realtime;" }
            lappend ica "  always @($e $sig) begin" {*}$lines "  end"
        }
        return [list [expr {[llength $par] ? "  specparam [join $par {, }];" : ""}] $spec $ica]
    }

    # Verilog model of cell NAME: an assign per output and a specify block
    # with one path per input -> output arc, or a sequential model
    # (write_verilog_seq). The timing is read from the typ Liberty at
    # verilog_point; a cell not in it gets no specify block (make lib
    # rewrites the models).
    proc write_verilog {name} {
        variable registry
        lassign [parse_name $name] func drive
        set e [dict get $registry $func]
        set f [file join [viewdir] verilog $name.v]
        set intime [expr {[hatsel::lib::cell [verilog_lib] $name] ne ""}]
        if {!$intime} { puts stderr "hatsel: WARNING: $name is not in [verilog_lib]: its Verilog model has no timing (make lib)" }
        if {([dict exists $e model] && [dict get $e model] ne "") || [dict get $e seq] ne ""} {
            atomic $f { write_verilog_seq $path $name $e $intime }
            return $f
        }
        set fn [dict get $e function]
        set outs [dict keys $fn]
        set ins {}
        foreach p [dict get $e pins] { if {$p ni $outs && $p ni {VDD VSS}} { lappend ins $p } }
        set paths {}
        dict for {o x} $fn {
            foreach i $ins { if {[regexp "\\m$i\\M" $x]} { lappend paths [list $i $o "($i => $o)"] } }
        }
        atomic $f {
            set fh [open $path w]
            puts $fh "// $name: generated by hatsel::views from tcl/cells (function in the registry)"
            if {[llength $paths]} { puts $fh [verilog_timing_note $intime] }
            puts $fh "`timescale 1ns/1ps"
            puts $fh "`celldefine"
            puts $fh "module $name ([join [concat $ins $outs] {, }]);"
            foreach i $ins { puts $fh "  input $i;" }
            foreach o $outs { puts $fh "  output $o;" }
            dict for {o x} $fn { puts $fh "  assign $o = [verilog_expr $x];" }
            if {[llength $paths] && $intime} {
                puts $fh "  specify\n[join [verilog_paths $name $paths] \n]\n  endspecify"
            }
            puts $fh "endmodule"
            puts $fh "`endcelldefine"
            close $fh
        }
        return $f
    }
    proc verilog_timing_note {intime} {
        variable verilog_point
        if {!$intime} { return "// no timing: the cell is not in [dict get $verilog_point lib] (make lib)" }
        dict with verilog_point {
            return "// timing: $lib (tcl/views.tcl verilog_point): delays at input slew $slew ns, load $load pF; check limits the largest over slews up to $check_slew ns"
        }
    }

    # Verilog model of a sequential cell E (registry entry) into PATH: a
    # D flip-flop (seq), with an active-low asynchronous clear (seq clear
    # "PIN'": the clear wins at once), or a kind given by the registry's
    # MODEL: latch (transparent while the enable is 1) or icg (latch
    # transparent while the clock is 0, GCLK = clock & latched enable). A
    # violated timing check (the notifier toggles) makes the state unknown.
    proc write_verilog_seq {path name e intime} {
        set m [expr {[dict exists $e model] ? [dict get $e model] : ""}]
        set cond ""
        if {$m ne ""} {
            switch -- [dict get $m kind] {
                latch {
                    set g [dict get $m enable]; set d [dict get $m data]; set q [dict get $m q]
                    set what "positive-level latch"
                    set ports [list $d $g $q]; set outs [list $q]
                    set body [list "  reg $q;" "  always @($d or $g) if ($g) $q = $d;" "  always @(notifier) $q = 1'bx;"]
                    set paths [list [list $d $q "($d => $q)"] [list $g $q "(posedge $g => ($q +: $d))"]]
                }
                icg {
                    set c [dict get $m clock]; set g [dict get $m enable]; set o [dict get $m gclk]
                    set what "integrated clock gate (latch transparent while $c = 0)"
                    set ports [list $c $g $o]; set outs [list $o]
                    set body [list "  reg q;" "  always @($c or $g) if (!$c) q = $g;" "  always @(notifier) q = 1'bx;" "  assign $o = $c & q;"]
                    set paths [list [list $c $o "($c => $o)"]]
                }
                default { fail "$name: unknown model kind '[dict get $m kind]' (latch, icg)" }
            }
        } else {
            set seq [dict get $e seq]
            set clk [dict get $seq clocked_on]; set d [dict get $seq next_state]; set q [dict get $seq q]
            set outs [list $q]
            set paths [list [list $clk $q "(posedge $clk => ($q +: $d))"]]
            set body [list "  reg $q;"]
            if {[dict exists $seq qn]} {
                set qn [dict get $seq qn]; lappend outs $qn
                lappend paths [list $clk $qn "(posedge $clk => ($qn -: $d))"]
                lappend body "  assign $qn = ~$q;"
            }
            set what "positive-edge D flip-flop"
            if {[dict exists $seq clear]} {
                set cond [string trimright [dict get $seq clear] ']
                append what ", active-low asynchronous clear $cond"
                lappend body "  always @(posedge $clk or negedge $cond)" "    if (!$cond) $q <= 1'b0; else $q <= $d;" \
                    "  always @(notifier) if ($cond) $q <= 1'bx;"
                foreach o $outs s {+ -} { lappend paths [list $cond $o "(negedge $cond => ($o $s: 1'b0))"] }
            } else {
                lappend body "  always @(posedge $clk) $q <= $d;" "  always @(notifier) $q <= 1'bx;"
            }
            set ports {}
            foreach p [dict get $e pins] { if {$p ni $outs && $p ni {VDD VSS}} { lappend ports $p } }
            lappend ports {*}$outs
        }
        set ins [lmap p $ports {expr {$p in $outs ? [continue] : $p}}]
        set fh [open $path w]
        puts $fh "// $name: $what, generated by hatsel::views from the registry"
        puts $fh [verilog_timing_note $intime]
        puts $fh "`timescale 1ns/1ps\n`celldefine"
        puts $fh "module $name ([join $ports {, }]);"
        foreach p $ports { puts $fh "  [expr {$p in $outs ? "output" : "input"}] $p;" }
        puts $fh "  reg notifier = 1'b0;"
        puts $fh [join $body \n]
        if {$intime} {
            lassign [verilog_check_lines [verilog_checks $name $ins] $cond] par spec ica
            if {$par ne ""} { puts $fh $par }
            puts $fh "  specify\n[join [concat [verilog_paths $name $paths] $spec] \n]\n  endspecify"
            if {[llength $ica]} { puts $fh "`ifdef __ICARUS__\n[join $ica \n]\n`endif" }
        }
        puts $fh "endmodule\n`endcelldefine"
        close $fh
    }

    # hatsel::views CELL: LEF, Verilog and the datasheet of one cell.
    proc views {args} {
        check_pdk
        if {[llength $args] != 1} { fail "usage: hatsel::views <cell>; cells are: [join [all_cells] {, }]" }
        set name [lindex $args 0]
        parse_name $name
        set out [list [write_lef $name] [write_verilog $name]]
        # the datasheet's picture is drawn from the GDS of the cell as it is
        # now (make report draws from build/gds, which make cells wrote)
        write_gds $name
        lappend out [datasheet $name]
        foreach f $out { puts "hatsel: wrote $f" }
        return $out
    }
}

namespace eval hatsel {
    # lef/hs33.lef (the SITE and every macro) and verilog/hs33.v (every
    # model): what a place-and-route flow reads.
    proc write_library_views {} {
        variable prefix
        hatsel::tpl::derive
        set root [viewdir]
        atomic [file join $root lef $prefix.lef] {
            set fh [open $path w]
            puts $fh "# HATSEL $prefix cells: generated by hatsel::write_library_views"
            puts $fh "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
            puts $fh "SITE $::hatsel::tpl::site_name"
            puts $fh "  CLASS CORE ;\n  SYMMETRY Y ;"
            puts $fh [format "  SIZE %.3f BY %.3f ;" [hatsel::tpl::val site_w] [hatsel::tpl::val height]]
            puts $fh "END $::hatsel::tpl::site_name\n"
            foreach c [all_cells] {
                set f [file join $root lef $c.lef]
                if {![file exists $f]} { fail "missing $f: run hatsel::views $c" }
                set in [open $f]; set txt [read $in]; close $in
                set keep 0
                foreach line [split $txt \n] {
                    if {[string match "MACRO *" $line]} { set keep 1 }
                    if {[string match "END LIBRARY*" $line]} { set keep 0 }
                    if {$keep} { puts $fh $line }
                }
            }
            puts $fh "END LIBRARY"
            close $fh
        }
        write_verilog_library
    }
    # verilog/hs33.v: every model, from the per-cell files
    proc write_verilog_library {} {
        variable prefix
        set root [viewdir]
        atomic [file join $root verilog $prefix.v] {
            set fh [open $path w]
            foreach c [all_cells] {
                set in [open [file join $root verilog $c.v]]; puts $fh [read $in]; close $in
            }
            close $fh
        }
    }
}
