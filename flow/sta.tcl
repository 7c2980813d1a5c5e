# OpenSTA on a routed block at one corner: our Liberty, the routed netlist,
# the flow's SDC (propagated clock) and extracted SPEF. Setup and hold are
# both checked at every corner (setup limits at ss, hold at ff).
#   sta -exit flow/sta.tcl   (env: LIB, CORNER, DESIGN, RESULTS; SLEWS: flow/slews_sta.tcl)
set r $::env(RESULTS)
read_liberty $::env(LIB)
read_verilog $r/6_final.v
link_design $::env(DESIGN)
read_sdc $r/6_final.sdc
# no SPEF, no verdict: timing without parasitics is not the routed block's
if {![file exists $r/6_final.spef]} {
    puts "Error: no SPEF $r/6_final.spef: parasitics not read"
    puts "FAIL sta_$::env(CORNER): no SPEF $r/6_final.spef (the routed block's parasitics)"
    exit 1
}
set spef $r/6_final.spef
read_spef $spef
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set clk [lindex [all_clocks] 0]
set period [get_property $clk period]
set ws [worst_slack -max]; set wh [worst_slack -min]
set verdict [expr {$ws >= 0 && $wh >= 0 ? "PASS" : "FAIL"}]
puts [format "%s sta_%s: clock %s %.2f ns, worst setup slack %.3f ns, worst hold slack %.3f ns" \
  $verdict $::env(CORNER) [get_property $clk full_name] $period $ws $wh]
# the input-pin slews for the report (flow/slews.tcl), at the corner the
# driver asks for
if {[info exists ::env(SLEWS)]} { source [file join [file dirname [info script]] slews_sta.tcl] }
