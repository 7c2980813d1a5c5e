# Sourced by flow/platform.tcl: which Liberty files and which optional cells
# the platform uses. Needs $root (repository) and the procs slurp.
# Sets: corner_lib ROLE (path of flow/corners.txt), has_cell NAME, dont_use,
# fill_cells (FILL_CELLS value), ::platform_notes (lines for the reports).

# flow/corners.txt: NAME FILE ROLE
set ::corner_files {}
foreach l [split [slurp $root/flow/corners.txt] \n] {
    if {[regexp {^\s*(#|$)} $l]} continue
    lassign $l name file role
    dict set ::corner_files $role [list $name $file]
}
proc corner_lib {role} {
    if {![dict exists $::corner_files $role]} { error "platform: flow/corners.txt has no corner with role $role" }
    set f [lindex [dict get $::corner_files $role] 1]
    if {![file exists $::root/$f]} { error "platform: $f (role $role in flow/corners.txt) does not exist" }
    return $f
}

# LEF macros: pins and class; the typ Liberty's cells
set ::lef_pins {}; set ::lef_class {}
set m ""
foreach l [split [slurp $root/lef/hs33.lef] \n] {
    if {[regexp {^MACRO (\S+)} $l -> m]} { dict set ::lef_pins $m {}; dict set ::lef_class $m "" }
    if {$m eq ""} continue
    if {[regexp {^  CLASS ([A-Z ]+?) ;} $l -> cls]} { dict set ::lef_class $m $cls }
    if {[regexp {^  PIN (\S+)} $l -> p] && $p ni {VDD VSS}} { dict lappend ::lef_pins $m $p }
    if {[regexp "^END $m\$" $l]} { dict set ::lef_pins $m [lsort [dict get $::lef_pins $m]]; set m "" }
}
set ::lib_cells {}
foreach l [split [slurp $root/[corner_lib typ]] \n] {
    if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)} $l -> c]} { lappend ::lib_cells $c }
}

# the optional cells: name, signal pins (kit names), what the platform does with it
set ::optional {
    hs33_dlhq_1   {D GATE Q}              {LATCH_MAP_FILE: $_DLATCH_P_ / $_DLATCH_N_ (with hs33_inv_1 on GATE)}
    hs33_lgcp_1   {CLK GATE GCLK}         {CLKGATE_MAP_FILE: OPENROAD_CLKGATE}
    hs33_dfrbp_1  {CLK D Q Q_N RESET_B}   {synthesis maps flops with asynchronous reset to it (dfflibmap)}
    hs33_antenna  {A}                     {antenna diode: repair_antennas takes the LEF's CLASS CORE ANTENNACELL; kept in 6_final.v (flow/platform/final_verilog.tcl)}
    hs33_decap_8  {}                      {FILL_CELLS: decap placed in the filler step}
    hs33_decap_4  {}                      {FILL_CELLS: decap placed in the filler step}
}
set ::platform_notes {}
set ::have {}
foreach {c pins use} $::optional {
    set use [string map {\$ $} $use]
    if {![dict exists $::lef_pins $c]} {
        lappend ::platform_notes "left out $c: not in lef/hs33.lef ($use)"
    } elseif {[dict get $::lef_pins $c] ne [lsort $pins]} {
        lappend ::platform_notes "left out $c: LEF pins [dict get $::lef_pins $c], want [lsort $pins] ($use)"
    } elseif {$pins ne "" && $c ni $::lib_cells} {
        lappend ::platform_notes "left out $c: not in [corner_lib typ] ($use)"
    } elseif {$c eq "hs33_antenna" && [dict get $::lef_class $c] ne "CORE ANTENNACELL"} {
        lappend ::platform_notes "left out $c: LEF CLASS [dict get $::lef_class $c], repair_antennas wants CORE ANTENNACELL"
    } else {
        lappend ::platform_notes "uses $c: $use"
        lappend ::have $c
    }
}
proc has_cell {c} { expr {$c in $::have} }

# fillers: decaps first (widest first), then the plain fills
set fill_cells {}
foreach c {hs33_decap_8 hs33_decap_4} { if {[has_cell $c]} { lappend fill_cells $c } }
lappend fill_cells hs33_fill_4 hs33_fill_2 hs33_fill_1
# DONT_USE_CELLS: what synthesis and the resizer must not pick. Taps and
# fills; the decaps (filler step only: filler_placement takes FILL_CELLS
# whatever set_dont_use says); and the cells of flow/unroutable.txt, whose
# pin the detailed router cannot reach (a routed block with one fails DRC);
# and the cells tcl/limits.tcl marks dont_use (below).
set dont_use {hs33_tap hs33_fill_1 hs33_fill_2 hs33_fill_4}
foreach c {hs33_decap_8 hs33_decap_4} { if {[has_cell $c]} { lappend dont_use $c } }
foreach l [split [slurp $root/flow/unroutable.txt] \n] {
    if {[regexp {^\s*(#|$)} $l]} continue
    set c [lindex $l 0]
    if {![dict exists $::lef_pins $c]} { error "platform: flow/unroutable.txt names $c, not in lef/hs33.lef" }
    if {$c ni $dont_use} {
        lappend dont_use $c
        lappend ::platform_notes "dont_use $c: pin [lindex $l 1] unroutable (flow/unroutable.txt)"
    }
}
# cells whose known limits make their Liberty optimistic (tcl/limits.tcl)
source $root/tcl/limits.tcl
foreach c [hatsel::limits::dont_use] {
    if {$c in $::lib_cells && $c ni $dont_use} {
        lappend dont_use $c
        lappend ::platform_notes "dont_use $c: a known limit makes its Liberty optimistic (tcl/limits.tcl)"
    }
}
foreach role {typ slow fast} {
    lappend ::platform_notes "liberty $role: [corner_lib $role] ([lindex [dict get $::corner_files $role] 0])"
}
foreach n $::platform_notes { puts "platform: $n" }
