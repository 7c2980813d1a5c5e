# tclsh tcl/report.tcl ?cells...? : datasheets and docs/library.md (make report)
# The datasheet is hatsel::datasheet, the same code hatsel::views runs at the
# Magic prompt: both write the same file. The pictures are drawn at the end,
# all in one KLayout (hatsel::pictures_draw).
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [file normalize [info script]]] hatsel.tcl]
hatsel::tpl::derive
set cells [expr {[llength $argv] ? $argv : [hatsel::all_cells]}]
set n 0
set t0 [clock seconds]
file mkdir [hatsel::builddir]
set hatsel::picture_batch [file join [hatsel::builddir] report_pictures.[pid].txt]
file delete $hatsel::picture_batch
foreach c $cells {
    incr n
    if {[catch {hatsel::datasheet $c} f]} { puts stderr $f; exit 1 }
    puts "hatsel: datasheet $n of [llength $cells] ([expr {[clock seconds] - $t0}] s): $f"
}
if {[catch {hatsel::pictures_draw} err]} { puts stderr $err; exit 1 }
puts "hatsel: $n pictures ([expr {[clock seconds] - $t0}] s)"
puts "hatsel: [hatsel::library_report]"
