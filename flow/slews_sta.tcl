# OpenSTA's slew at every input pin of the linked design, for flow/slews.tcl
# (which counts the pins from the netlist itself, classes them and writes
# the report's section). Sourced by flow/sta.tcl after read_spef when
# SLEWS names the output file; $spef (if set) is the SPEF that was read.
# Lines: "liberty FILE", "spef FILE MTIME" (or "spef none"), "unit ns",
# "unannotated DRIVER" (OpenSTA's drivers without parasitics),
# "pin INSTANCE PORT CELL SLEW" (slew_max: the larger of rise and fall).
set h [open $::env(SLEWS).tmp w]
puts $h "liberty $::env(LIB)"
puts $h [expr {[info exists spef] ? "spef [file normalize $spef] [file mtime $spef]" : "spef none"}]
puts $h "unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annot [sta::redirect_string_end]
foreach l [split $annot \n] {
    # the driver list: one indented pin name a line
    if {[regexp {^\s+(\S+)\s*$} $l -> d]} { puts $h "unannotated $d" }
}
foreach p [get_pins -hierarchical *] {
    if {[get_property $p direction] ne "input"} continue
    set inst [get_cells -of_objects $p]
    puts $h [list pin [get_full_name $inst] [get_property $p lib_pin_name] \
        [get_property $inst ref_name] [get_property $p slew_max]]
}
close $h
file rename -force $::env(SLEWS).tmp $::env(SLEWS)
