# Characterization checks: tclsh tests/test_char.tcl
# Prints "PASS name" / "FAIL name: why"; exits non-zero on any FAIL.
# Checks lib/hs33_<corner>.lib for the corners in $CORNERS (default "tt_3p30V_25C ss_3p00V_125C");
# HATSEL_LIB_DIR overrides the folder. Netlists for the re-simulation follow
# HATSEL_CHAR_NETLIST as the library build does (default: build/ext).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
source tcl/char.tcl

set libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
set corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "tt_3p30V_25C ss_3p00V_125C"}]
set work [file join [hatsel::builddir] test_char]
file mkdir $work
set ::nfail 0
proc pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# run OpenSTA on SCRIPT text, return combined output (and exit status)
proc sta_run {name script} {
    set f [file join $::work $name.tcl]
    spit $f "$script\nexit\n"
    set rc [catch {exec sta -no_init -no_splash -exit $f 2>@1} out]
    return [list $rc $out]
}

# cells with timing in a Liberty text: cell -> {related_pin out first}
proc lib_cells {text} {
    set out [dict create]
    foreach {- c} [regexp -all -inline {\n  cell \((\w+)\)} $text] { dict set out $c "" }
    return $out
}

foreach corner $corners {
    set lib [file normalize [file join $libdir hs33_$corner.lib]]
    if {![file readable $lib]} {
        fail lib_exists_$corner "no $lib (make lib)"
        continue
    }
    set text [slurp $lib]

    # 1. OpenSTA reads it with no warning and no error
    lassign [sta_run read_$corner "read_liberty $lib"] rc out
    if {$rc || [regexp -nocase {warning|error} $out]} {
        fail sta_read_$corner "[string trim $out]"
    } else { pass sta_read_$corner }

    # 2. liberty-parser (PyPI) parses it
    set py {import sys
from liberty.parser import parse_liberty
lib = parse_liberty(open(sys.argv[1]).read())
print(len(lib.get_groups("cell")))}
    if {[catch {exec python3 -c $py $lib 2>@1} out]} {
        fail liberty_parser_$corner [lindex [split [string trim $out] \n] end]
    } else { pass liberty_parser_$corner "$out cells" }

    # 3. a chain of our cells through OpenSTA: a numeric path delay > 0
    set v [file normalize tests/cases/char_chain.v]
    lassign [sta_run chain_$corner [join [list \
        "read_liberty $lib" "read_verilog $v" "link_design char_chain" \
        "create_clock -name vclk -period 100" \
        "set_input_delay 0 -clock vclk \[all_inputs\]" \
        "set_output_delay 0 -clock vclk \[all_outputs\]" \
        "set_input_transition 0.1 \[all_inputs\]" "set_load 0.01 \[all_outputs\]" \
        "report_checks -digits 5"] \n]] rc out
    if {!$rc && [regexp {(-?[0-9.]+)\s+data arrival time} $out -> arr] && $arr > 0} {
        pass chain_delay_$corner "a -> inv_1 -> inv_4 -> inv_1 -> y: $arr ns"
    } else { fail chain_delay_$corner "no positive arrival time: [string range $out 0 600]" }

    # 4. Liberty vs simulation between table indices, one arc per cell
    set cells {}
    foreach c [dict keys [lib_cells $text]] {
        if {[catch {hatsel::char::cell_info $c} info]} { fail sim_${c}_$corner $info; continue }
        if {[dict get $info kind] ne "logic"} { continue }
        lappend cells $c
    }
    if {![llength $cells]} { fail sim_$corner "no cell with timing in $lib" }
    foreach c $cells {
        set info [hatsel::char::cell_info $c]
        # arc 0, and every arc written with a when (non-unate pins)
        set arcs [dict get $info arcs]
        set pick {0}
        set i 0
        foreach a $arcs { if {$i > 0 && [dict get $a when] ne ""} { lappend pick $i }; incr i }
        # half-way between table indices 3 and 4 (0-based) of both tables,
        # where linear interpolation is least exact
        set sl $hatsel::char::slews
        set ld $hatsel::char::loads
        set slew [expr {([lindex $sl 3] + [lindex $sl 4]) / 2.0}]
        set load [expr {([lindex $ld 3] + [lindex $ld 4]) / 2.0 * [dict get $info dscale]}]
        set vf [file join $work one_$c.v]
        set ports {}
        set decl {}
        set conn {}
        foreach p [concat [dict get $info inputs] [dict get $info outputs]] {
            lappend ports [string tolower $p]
            lappend decl "[expr {$p in [dict get $info inputs] ? "input" : "output"}] [string tolower $p];"
            lappend conn ".$p\([string tolower $p]\)"
        }
        spit $vf "module one ([join $ports {, }]);\n  [join $decl { }]\n  $c u1 ([join $conn {, }]);\nendmodule\n"
        foreach ai $pick {
            set arc [lindex $arcs $ai]
            set in [dict get $arc in]
            set o [dict get $arc out]
            set name sim_${c}_${in}_$corner
            if {[dict get $arc when] ne ""} { append name _[string map {& _ ! n} [dict get $arc when]] }
            set cmds [list "read_liberty $lib" "read_verilog $vf" "link_design one"]
            foreach p [dict get $info inputs] {
                if {$p ne $in} { lappend cmds "set_case_analysis [dict get $arc state $p] \[get_ports [string tolower $p]\]" }
            }
            lappend cmds "set_input_transition $slew \[get_ports [string tolower $in]\]" \
                "set_load $load \[get_ports [string tolower $o]\]" \
                "report_dcalc -from u1/$in -to u1/$o -digits 6"
            lassign [sta_run one_${c}_${ai}_$corner [join $cmds \n]] rc out
            # OpenSTA lists one section per timing group ("Arc sense: ..."),
            # in Liberty order; take the k-th one of this arc's sense, k
            # counted among this pin pair's arcs of the same sense.
            set k 0
            for {set j 0} {$j < $ai} {incr j} {
                set b [lindex $arcs $j]
                if {[dict get $b in] eq $in && [dict get $b out] eq $o && [dict get $b sense] eq [dict get $arc sense]} { incr k }
            }
            set secs {}
            foreach sec [lrange [split [string map {"Library: " "\x01"} $out] \x01] 1 end] {
                if {[regexp "Arc sense: [dict get $arc sense]\n" $sec]} { lappend secs $sec }
            }
            set sta [dict create]
            foreach blk [lrange [split [string map [list "\n$in " "\x01$in "] [lindex $secs $k]] \x01] 1 end] {
                if {![regexp "^$in (\\^|v) -> $o (\\^|v)" $blk -> ie oe]} { continue }
                set e [expr {$oe eq "^" ? "rise" : "fall"}]
                if {[regexp {Delay = (-?[0-9.]+)} $blk -> d] && [regexp {\nSlew = (-?[0-9.]+)} $blk -> s]} {
                    dict set sta $e [list $d $s]
                }
            }
            if {[dict size $sta] != 2} { fail $name "OpenSTA gave no rise and fall delay: [string range $out 0 400]"; continue }
            if {[catch {hatsel::char::simulate_point $c $corner $ai $slew $load} sim]} {
                fail $name $sim; continue
            }
            set bad {}
            set msg {}
            foreach e {rise fall} {
                lassign [dict get $sta $e] d s
                set sd [dict get $sim $e delay]
                set ss [dict get $sim $e tran]
                set err [expr {abs($d - $sd) / max(abs($sd), 1e-6)}]
                lappend msg [format "%s delay sim %.5f lib %.5f (%.1f %%), slew sim %.5f lib %.5f" $e $sd $d [expr {$err * 100}] $ss $s]
                if {$err > 0.10} { lappend bad $e }
            }
            set what "$in->$o [dict get $arc sense] at [format %.3f $slew] ns, [format %.4f $load] pF: [join $msg {; }]"
            if {[llength $bad]} { fail $name "$what -- beyond 10 %" } else { pass $name $what }
        }
    }
}

# 5. bad input: one error line, nothing written
proc snapshot {} {
    set out {}
    foreach d [list [file join [hatsel::builddir] char] lib] {
        if {![file isdirectory $d]} { continue }
        foreach f [exec find $d -path */run* -prune -o -type f -print] {
            lappend out $f [file mtime $f] [file size $f]
        }
    }
    return [lsort $out]
}
set cases {
    corner  {hatsel::char hs33_inv_1 -corner xx}
            {^hatsel: unknown corner 'xx'; corners are <process>_<supply>V_<temp>C .*typ/slow/fast/tt/ss/ff$}
    cell    {hatsel::char hs33_nope -corner typ}
            {^hatsel: unknown cell 'hs33_nope'; cells are: .*hs33_inv_1}
    option  {hatsel::char hs33_inv_1 -bogus 1}
            {^hatsel: unknown option '-bogus' for hatsel::char; options: }
    noval   {hatsel::char hs33_inv_1 -corner}
            {^hatsel: option '-corner' needs a value$}
}
foreach {name cmd re} $cases {
    set before [snapshot]
    set script "source [file normalize tcl/char.tcl]\nif {\[catch {$cmd} e\]} { puts \$e; exit 1 }\nexit 0\n"
    set f [file join $work bad_$name.tcl]
    spit $f $script
    set rc [catch {exec tclsh $f 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set lines [split [string trim $out] \n]
    set after [snapshot]
    if {!$rc} { fail bad_$name "no error from: $cmd" } elseif {[llength $lines] != 1} {
        fail bad_$name "[llength $lines] lines: $out"
    } elseif {![regexp $re [lindex $lines 0]]} { fail bad_$name "message: $out"
    } elseif {$before ne $after} { fail bad_$name "files were written" } else { pass bad_$name $out }
}
foreach {name args re} {
    charlib_corner {-corners "tt xx"} {^hatsel: unknown corner 'xx'}
    charlib_cell   {-cells "hs33_inv_1 hs33_nope"} {^hatsel: unknown cell 'hs33_nope'}
    charlib_option {-corner tt} {^hatsel: unknown option '-corner' for charlib}
} {
    set before [snapshot]
    set rc [catch {exec tclsh tcl/charlib.tcl {*}$args -out $work/badlib 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set lines [split [string trim $out] \n]
    set after [snapshot]
    if {!$rc} { fail bad_$name "no error" } elseif {[llength $lines] != 1 || ![regexp $re $out]} {
        fail bad_$name "output: $out"
    } elseif {$before ne $after || [file exists $work/badlib]} { fail bad_$name "files were written" } else { pass bad_$name $out }
}
exit [expr {$::nfail ? 1 : 0}]
