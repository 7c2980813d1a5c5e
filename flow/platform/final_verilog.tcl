# POST_FINAL_REPORT_TCL of the HATSEL platform (flow/platform.tcl): writes
# 6_final.v again, keeping the physical-only masters that have a signal pin.
# ORFS's final_report.tcl writes it with -remove_cells
# [find_physical_only_masters] (scripts/util.tcl), which takes every master
# of LEF CLASS CORE ANTENNACELL by its class alone: an antenna diode, a hand
# instance or one of repair_antennas, then vanishes from the netlist while
# the DEF, GDS, CDL and the SPEF (written from the database) keep its pin on
# its net; OpenSTA reading 6_final.v with 6_final.spef warns "instance ...
# not found" and times the net without the diode. Taps, fills and decaps
# (no signal pin) stay out, as before.
set keep {}; set remove {}
foreach name [find_physical_only_masters] {
  if {[has_signal_pins [[ord::get_db] findMaster $name]]} { lappend keep $name } else { lappend remove $name }
}
write_verilog $::env(RESULTS_DIR)/6_final.v -remove_cells $remove
puts "hatsel: 6_final.v written again keeping [expr {[llength $keep] ? [join $keep { }] : {no master}}] (physical-only with a signal pin); left out: [join $remove { }]"
