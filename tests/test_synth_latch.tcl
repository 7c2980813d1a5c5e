# Latches and clock gates through the HATSEL ORFS platform (issue 10): the
# platform of flow/platform.tcl is built into build/synth_latch/platform, the
# ORFS synthesis step (Yosys only) maps tests/cases/latch_clkgate.v with it,
# and the netlist must hold
#   latch_map   8 hs33_dlhq_1, each made by the platform's cells_latch.v
#               (LATCH_MAP_FILE; without it dfflibmap maps latches itself):
#               4 with GATE on le, 4 with GATE from an hs33_inv_1 of le_n;
#               no unmapped latch left
#   clkgate     one hs33_lgcp_1 (CLK clk, GATE we) clocking the 4 bank flops
#               (CLKGATE_MAP_FILE), no OPENROAD_CLKGATE left
#   latch_sim   the netlist equal to the RTL in simulation
#   tclsh tests/test_synth_latch.tcl [PLATFORM_DIR]
# With PLATFORM_DIR the platform is not rebuilt (a damaged copy for the
# guard). Prints PASS/FAIL lines; exit 1 on any FAIL.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach {v d} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} { if {![info exists ::env($v)]} { set ::env($v) $d } }
set ::env(TMPDIR) /tmp
set D $root/build/synth_latch
set ::fails 0
proc fail {name why} { puts "FAIL $name: $why"; incr ::fails }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
file delete -force $D/work
file mkdir $D
set pdir [lindex $argv 0]
if {$pdir eq ""} {
    set pdir $D/platform
    if {[catch {exec tclsh flow/platform.tcl $::env(FLOW_HOME)/platforms/ihp-sg13g2 $pdir} err]} {
        puts "FAIL synth_latch: flow/platform.tcl failed: $err"; exit 1
    }
}
set pdir [file normalize $pdir]
# the cells whose known limits make their Liberty optimistic (tcl/limits.tcl)
# are dont_use in the platform, the others of the Liberty are not
source $root/tcl/limits.tcl
set h [open $pdir/config.mk]; set cfg [read $h]; close $h
if {![regexp -line {^export DONT_USE_CELLS \??= (.*)$} $cfg -> du]} {
    fail platform_dont_use "no DONT_USE_CELLS in $pdir/config.mk"
} else {
    set miss [lmap c [hatsel::limits::dont_use] {expr {$c in $du ? [continue] : $c}}]
    if {[llength $miss]} { fail platform_dont_use "[join $miss {, }] (tcl/limits.tcl dont_use) not in DONT_USE_CELLS: $du" } elseif {
        "hs33_dff17" in $du} { fail platform_dont_use "hs33_dff17 is dont_use: $du" } else {
        puts "PASS platform_dont_use ([join [hatsel::limits::dont_use] {, }] of tcl/limits.tcl dont_use; DONT_USE_CELLS $du)" }
}
spit $D/latch_clkgate.sdc "create_clock -name clk -period 10.0 \[get_ports clk\]\n"
spit $D/config.mk "include $root/flow/common.mk
export DESIGN_NAME = latch_clkgate
export DESIGN_NICKNAME = latch_clkgate
export VERILOG_FILES = $root/tests/cases/latch_clkgate.v
export SDC_FILE = $D/latch_clkgate.sdc
"
set t0 [clock milliseconds]
if {[catch {exec make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$D/config.mk WORK_HOME=$D/work \
        PLATFORM_DIR=$pdir NUM_CORES=1 synth > $D/synth.log 2>@1} err]} {
    puts "FAIL synth_latch: ORFS synthesis failed (see $D/synth.log)"; exit 1
}
set net $D/work/results/hs33/latch_clkgate/base/1_2_yosys.v
if {![file exists $net]} { puts "FAIL synth_latch: no $net"; exit 1 }
set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]

# instances: master name {pin net ...}
# Yosys's src attribute names the map file each latch came from
set viamap [regexp -all {cells_latch\.v[^\n]*\*\)\s*\n\s*hs33_dlhq_1 } [slurp $net]]
set txt [regsub -all {\(\*[^*]*\*\)} [slurp $net] {}]
set inst {}
foreach {- m n body} [regexp -all -inline {\n\s*(\S+)\s+(\S+)\s*\(([^;]*)\);} $txt] {
    set pins {}
    foreach {- p w} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] { lappend pins $p [string trim $w] }
    lappend inst [list $m $n $pins]
}
proc of {m} { set r {}; foreach i $::inst { if {[lindex $i 0] eq $m} { lappend r [lindex $i 2] } }; return $r }
proc drivers {net} { set r {}; foreach i $::inst { dict for {p w} [lindex $i 2] { if {$w eq $net && $p in {Y X Q GCLK}} { lappend r $i } } }; return $r }

# latch_map
set pos 0; set neg 0
foreach pins [of hs33_dlhq_1] {
    set g [dict get $pins GATE]
    if {$g eq "le"} { incr pos; continue }
    set dr [drivers $g]
    if {[llength $dr] == 1 && [lindex $dr 0 0] eq "hs33_inv_1" && [dict get [lindex $dr 0 2] A] eq "le_n"} { incr neg }
}
# a latch Yosys could not map stays a \$_DLATCH_* / \$_DLATCHSR_* / \$dlatch cell
set raw 0
foreach i $inst { if {[regexp {^\\?\$(_DLATCH|dlatch|_SR_)} [lindex $i 0]]} { incr raw } }
if {$pos == 4 && $neg == 4 && [llength [of hs33_dlhq_1]] == 8 && $raw == 0 && $viamap == 8} {
    puts "PASS latch_map (8 hs33_dlhq_1 from LATCH_MAP_FILE: 4 on le, 4 on hs33_inv_1 of le_n; ORFS synth $secs s)"
} else {
    fail latch_map "[llength [of hs33_dlhq_1]] hs33_dlhq_1 ($pos on le, $neg on an inverted le_n), $viamap from cells_latch.v, $raw unmapped latches; want 8 (4, 4), 8, 0 ($net)"
}

# clkgate
set cg [of hs33_lgcp_1]
set clocked 0
if {[llength $cg] == 1} {
    set cgp [lindex $cg 0]
    foreach i $inst {
        if {[dict exists [lindex $i 2] CLK] && [dict get [lindex $i 2] CLK] eq [dict get $cgp GCLK] && [lindex $i 0] ne "hs33_lgcp_1"} { incr clocked }
    }
}
if {[llength $cg] == 1 && [dict get $cgp CLK] eq "clk" && [dict get $cgp GATE] eq "we" && $clocked == 4 && ![string match *OPENROAD_CLKGATE* $txt]} {
    puts "PASS clkgate (one hs33_lgcp_1, CLK clk, GATE we, clocking the 4 bank flops)"
} else {
    fail clkgate "[llength $cg] hs33_lgcp_1 clocking $clocked flops; want 1 (CLK clk, GATE we) clocking 4, no OPENROAD_CLKGATE ($net)"
}

# latch_sim: RTL (with the platform's clock gate) against the netlist
spit $D/syn.v [string map {"module latch_clkgate(" "module latch_clkgate_syn(" "module latch_clkgate (" "module latch_clkgate_syn ("} $txt]
if {[catch {exec iverilog -g2005 -o $D/sim.vvp tests/cases/latch_clkgate_tb.v tests/cases/latch_clkgate.v \
        $pdir/cells_clkgate.v $D/syn.v verilog/hs33.v 2>@1} err]} {
    fail latch_sim "iverilog: $err"
} else {
    set out [exec vvp -n $D/sim.vvp]
    puts $out
    if {![regexp {PASS latch_sim} $out] && ![regexp {FAIL latch_sim} $out]} { fail latch_sim "no verdict from the bench" }
    if {[regexp {FAIL latch_sim} $out]} { incr ::fails }
}
exit [expr {$::fails ? 1 : 0}]
