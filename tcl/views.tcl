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

    # Verilog model of a combinational cell: an assign and a specify block
    # with one path per input -> output arc (the arcs of the Liberty file).
    proc write_verilog {name} {
        variable root; variable registry
        lassign [parse_name $name] func drive
        set e [dict get $registry $func]
        if {[dict exists $e model] && [dict get $e model] ne ""} {
            return [write_verilog_model $name [dict get $e model]]
        }
        set fn [dict get $e function]
        set pins [dict get $e pins]
        set outs [dict keys $fn]
        set ins {}
        foreach p $pins { if {$p ni $outs && $p ni {VDD VSS}} { lappend ins $p } }
        set seq [dict get $e seq]
        if {$seq ne ""} {
            set clk [dict get $seq clocked_on]; set d [dict get $seq next_state]; set q [dict get $seq q]
            set outs [list $q]
            if {[dict exists $seq qn]} { lappend outs [dict get $seq qn] }
            set ins {}
            foreach p $pins { if {$p ni $outs && $p ni {VDD VSS}} { lappend ins $p } }
        }
        set f [file join [viewdir] verilog $name.v]
        if {$seq ne "" && [dict exists $seq clear]} {
            atomic $f { write_verilog_clear $path $name $seq $ins }
            return $f
        }
        if {$seq ne ""} {
            atomic $f {
                set fh [open $path w]
                puts $fh "// $name: positive-edge D flip-flop, generated by hatsel::views from the registry"
                puts $fh "`timescale 1ns/1ps"
                puts $fh "`celldefine"
                puts $fh "module $name ([join [concat $ins $outs] {, }]);"
                foreach i $ins { puts $fh "  input $i;" }
                puts $fh "  output $q;"
                puts $fh "  reg $q;"
                puts $fh "  reg notifier;"
                puts $fh "  always @(posedge $clk) $q <= $d;"
                puts $fh "  specify"
                puts $fh "    (posedge $clk => ($q +: $d)) = (0.0, 0.0);"
                puts $fh "    \$setup($d, posedge $clk, 0.0, notifier);"
                puts $fh "    \$hold(posedge $clk, $d, 0.0, notifier);"
                puts $fh "  endspecify"
                puts $fh "endmodule"
                puts $fh "`endcelldefine"
                close $fh
            }
            return $f
        }
        atomic $f {
            set fh [open $path w]
            puts $fh "// $name: generated by hatsel::views from tcl/cells (function in the registry)"
            puts $fh "`timescale 1ns/1ps"
            puts $fh "`celldefine"
            puts $fh "module $name ([join [concat $ins $outs] {, }]);"
            foreach i $ins { puts $fh "  input $i;" }
            foreach o $outs { puts $fh "  output $o;" }
            dict for {o x} $fn { puts $fh "  assign $o = [verilog_expr $x];" }
            if {[llength $ins]} {
                puts $fh "  specify"
                dict for {o x} $fn {
                    foreach i $ins {
                        if {[regexp "\\m$i\\M" $x]} { puts $fh "    ($i => $o) = (0.0, 0.0);" }
                    }
                }
                puts $fh "  endspecify"
            }
            puts $fh "endmodule"
            puts $fh "`endcelldefine"
            close $fh
        }
        return $f
    }

    # Verilog model of a sequential kind given by the registry's MODEL:
    # latch (transparent while the enable is 1; setup/hold of data against
    # the closing, falling enable) or icg (latch transparent while the clock
    # is 0, GCLK = clock & latched enable; setup/hold of the enable against
    # the rising clock).
    proc write_verilog_model {name m} {
        set f [file join [viewdir] verilog $name.v]
        switch -- [dict get $m kind] {
            latch {
                set g [dict get $m enable]; set d [dict get $m data]; set q [dict get $m q]
                set what "positive-level latch"
                set ports [list $d $g $q]; set outs [list $q]
                set body [list "  reg $q;" "  always @($d or $g) if ($g) $q = $d;"]
                set spec [list "    ($d => $q) = (0.0, 0.0);" \
                    "    (posedge $g => ($q +: $d)) = (0.0, 0.0);" \
                    "    \$setup($d, negedge $g, 0.0, notifier);" \
                    "    \$hold(negedge $g, $d, 0.0, notifier);"]
            }
            icg {
                set c [dict get $m clock]; set g [dict get $m enable]; set o [dict get $m gclk]
                set what "integrated clock gate (latch transparent while $c = 0)"
                set ports [list $c $g $o]; set outs [list $o]
                set body [list "  reg q;" "  always @($c or $g) if (!$c) q = $g;" "  assign $o = $c & q;"]
                set spec [list "    ($c => $o) = (0.0, 0.0);" \
                    "    \$setup($g, posedge $c, 0.0, notifier);" \
                    "    \$hold(posedge $c, $g, 0.0, notifier);"]
            }
            default { fail "$name: unknown model kind '[dict get $m kind]' (latch, icg)" }
        }
        atomic $f {
            set fh [open $path w]
            puts $fh "// $name: $what, generated by hatsel::views from the registry"
            puts $fh "`timescale 1ns/1ps\n`celldefine"
            puts $fh "module $name ([join $ports {, }]);"
            foreach p $ports { puts $fh "  [expr {$p in $outs ? "output" : "input"}] $p;" }
            puts $fh "  reg notifier;"
            puts $fh [join $body \n]
            puts $fh "  specify\n[join $spec \n]\n  endspecify"
            puts $fh "endmodule\n`endcelldefine"
            close $fh
        }
        return $f
    }

    # Verilog model of a D flip-flop with an active-low asynchronous clear
    # (seq: clear "PIN'", q, qn, and the clear's recovery_ps/removal_ps limits
    # in ps): the clear wins at once; $recovery and $removal check its release
    # against the clock edge. Icarus Verilog does not run specify timing
    # checks, so under __ICARUS__ the same two checks are also made in
    # behavioural code, which prints the violation and makes Q unknown.
    proc write_verilog_clear {path name seq ins} {
        set clk [dict get $seq clocked_on]; set d [dict get $seq next_state]
        set q [dict get $seq q]; set qn [dict get $seq qn]
        set rb [string trimright [dict get $seq clear] ']
        set rec [expr {[dict exists $seq recovery_ps] ? [dict get $seq recovery_ps] / 1000.0 : 0}]
        set rem [expr {[dict exists $seq removal_ps] ? [dict get $seq removal_ps] / 1000.0 : 0}]
        set fh [open $path w]
        puts $fh "// $name: positive-edge D flip-flop, active-low asynchronous clear $rb, generated by hatsel::views from the registry"
        puts $fh "`timescale 1ns/1ps"
        puts $fh "`celldefine"
        puts $fh "module $name ([join [concat $ins [list $q $qn]] {, }]);"
        foreach i $ins { puts $fh "  input $i;" }
        puts $fh "  output $q, $qn;"
        puts $fh "  reg $q;"
        puts $fh "  reg notifier = 1'b0;"
        puts $fh "  assign $qn = ~$q;"
        puts $fh "  always @(posedge $clk or negedge $rb)"
        puts $fh "    if (!$rb) $q <= 1'b0; else $q <= $d;"
        puts $fh "  // a violated timing check (notifier toggles) makes the state unknown"
        puts $fh "  always @(notifier) if ($rb) $q <= 1'bx;"
        puts $fh "  specify"
        puts $fh "    specparam tREC = $rec, tREM = $rem;"
        puts $fh "    (posedge $clk => ($q +: $d)) = (0.0, 0.0);"
        puts $fh "    (posedge $clk => ($qn -: $d)) = (0.0, 0.0);"
        puts $fh "    (negedge $rb => ($q +: 1'b0)) = (0.0, 0.0);"
        puts $fh "    (negedge $rb => ($qn -: 1'b0)) = (0.0, 0.0);"
        puts $fh "    \$setup($d, posedge $clk &&& $rb, 0.0, notifier);"
        puts $fh "    \$hold(posedge $clk &&& $rb, $d, 0.0, notifier);"
        puts $fh "    \$recovery(posedge $rb, posedge $clk, tREC, notifier);"
        puts $fh "    \$removal(posedge $rb, posedge $clk, tREM, notifier);"
        puts $fh "  endspecify"
        puts $fh "`ifdef __ICARUS__"
        puts $fh "  realtime t_rb = -1.0e9, t_clk = -1.0e9;"
        puts $fh "  always @(posedge $rb) begin"
        puts $fh "    t_rb = \$realtime;"
        puts $fh "    if (t_rb - t_clk < $rem) begin"
        puts $fh "      \$display(\"%t %m: \$removal($rb, $clk) violation: $rb released %0.3f ns after $clk, limit $rem\", \$realtime, t_rb - t_clk);"
        puts $fh "      notifier = ~notifier;"
        puts $fh "    end"
        puts $fh "  end"
        puts $fh "  always @(posedge $clk) begin"
        puts $fh "    t_clk = \$realtime;"
        puts $fh "    if (t_clk - t_rb < $rec) begin"
        puts $fh "      \$display(\"%t %m: \$recovery($rb, $clk) violation: $rb released %0.3f ns before $clk, limit $rec\", \$realtime, t_clk - t_rb);"
        puts $fh "      notifier = ~notifier;"
        puts $fh "    end"
        puts $fh "  end"
        puts $fh "`endif"
        puts $fh "endmodule"
        puts $fh "`endcelldefine"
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
        variable root; variable prefix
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
        atomic [file join $root verilog $prefix.v] {
            set fh [open $path w]
            foreach c [all_cells] {
                set in [open [file join $root verilog $c.v]]; puts $fh [read $in]; close $in
            }
            close $fh
        }
    }
}
