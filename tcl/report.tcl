# tclsh tcl/report.tcl ?cells...? : datasheets and docs/library.md (make report)
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [file normalize [info script]]] hatsel.tcl]
hatsel::tpl::derive
set cells [expr {[llength $argv] ? $argv : [hatsel::all_cells]}]
# extra datasheet lines: the flops' clocked-gate count from the CDL, and
# every cell's corner-order exceptions in the committed Liberty
source [file join $hatsel::root checks clkgates.tcl]
source [file join $hatsel::root tcl corners.tcl]
foreach c $cells {
    lassign [hatsel::parse_name $c] func
    set x ""
    if {[dict get $hatsel::registry $func seq] ne ""} {
        set r [clkgates [file join $hatsel::root cdl $c.cdl]]
        append x "Clocked gates (checks/clkgates.tcl on cdl/$c.cdl): [dict get $r total] ([dict get $r direct] tied to CLK, [dict get $r local] through local clock inverters). Flop timing, power and PDP: docs/flops.md.\n"
    }
    set note [hatsel::corners::note [file join $hatsel::root lib] $c]
    if {$note ne ""} { append x [expr {$x eq "" ? "" : "\n"}]$note }
    set f [file join [hatsel::builddir] datasheet $c.extra.md]
    file delete $f
    if {$x ne ""} {
        file mkdir [file dirname $f]
        set fh [open $f w]; puts -nonewline $fh $x; close $fh
    }
}
set n 0
foreach c $cells {
    incr n
    puts "hatsel: datasheet $n of [llength $cells]: [hatsel::datasheet $c]"
}
puts "hatsel: [hatsel::library_report]"
