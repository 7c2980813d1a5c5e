# Damaged corners and constraints (sourced by checks/mutate.tcl; issue 26).
# Each damage in a copy of tcl/, lib/, flow/ and README.md under
# build/mutate/pvt/<damage>/; tests/test_pvt.tcl run on the copy must FAIL
# the line named, and every other line of the same run must PASS:
#   temp_125_is_25   the engine's table reads "125" as 25 C     -> pvt_table
#   ss_at_25C        the slow file's header says 25 C (nom_temperature,
#                    operating_conditions, the comments), its name 125 C
#                                                        -> pvt_ss_3p00V_125C
#   ff_vdd_map       the fast file's voltage_map VDD 3.30 (3.60 elsewhere)
#                                                        -> pvt_ff_3p60V_m40C
#   roles_swapped    flow/corners.txt signs setup off with the fast file and
#                    hold with the slow one                 -> pvt_readme
#   sdc_clock_8ns    flow/constraint.sdc with an 8 ns clock     -> pvt_sdc
#   sdc_derate       flow/constraint.sdc with a 5 % late derate -> pvt_sdc
# and the re-simulation (tests/test_char.tcl, one cell) on the ss_at_25C
# copy refuses the corner (corner_ss_3p00V_125C) instead of simulating it
# at the file's 25 C.
set pvtdir build/mutate/pvt; file delete -force $pvtdir
proc pvt_copy {name} {
    set d [file join $::pvtdir $name]; file mkdir $d
    foreach f {tcl lib flow README.md} { file copy $f [file join $d $f] }
    return $d
}
proc pvt_edit {file from to} {
    set h [open $file]; set t [read $h]; close $h
    set n [regsub -all -- $from $t $to t]
    if {!$n} { error "mutate_pvt: no '$from' in $file" }
    set h [open $file w]; puts -nonewline $h $t; close $h
}
foreach {name want edits} {
    temp_125_is_25 pvt_table {tcl/spice.tcl {variable temps \{m40 -40 25 25 125 125\}} {variable temps {m40 -40 25 25 125 25}}}
    ss_at_25C pvt_ss_3p00V_125C {lib/hs33_ss_3p00V_125C.lib {nom_temperature : 125;} {nom_temperature : 25;}
                                 lib/hs33_ss_3p00V_125C.lib {temperature : 125;} {temperature : 25;}
                                 lib/hs33_ss_3p00V_125C.lib {T 125 C} {T 25 C}}
    ff_vdd_map pvt_ff_3p60V_m40C {lib/hs33_ff_3p60V_m40C.lib {voltage_map \(VDD, 3.60\)} {voltage_map (VDD, 3.30)}}
    roles_swapped pvt_readme {flow/corners.txt {(lib/hs33_ss_3p00V_125C.lib) slow} {\1 FAST}
                              flow/corners.txt {(lib/hs33_ff_3p60V_m40C.lib) fast} {\1 slow}
                              flow/corners.txt {FAST} {fast}}
    sdc_clock_8ns pvt_sdc {flow/constraint.sdc {set clk_period 10.0} {set clk_period 8.0}}
    sdc_derate pvt_sdc {flow/constraint.sdc {(set_load [^\n]*\n)} "\\1set_timing_derate -late 1.05\n"}
} {
    set t [clock milliseconds]
    set d [pvt_copy $name]
    foreach {f from to} $edits { pvt_edit [file join $d $f] $from $to }
    set out [sh "tclsh tests/test_pvt.tcl $d"]
    set hit [lindex [regexp -inline -line "^FAIL $want: .*\$" $out] 0]
    set others [regexp -all -inline -line "^FAIL (?!$want:)\\S+" $out]
    set np [regexp -all -line {^PASS} $out]
    record pvt_$name - test_pvt $t [list [expr {$hit ne "" && ![llength $others] && $np >= 4}] \
        "[string range $hit 0 110]; $np other lines PASS[expr {[llength $others] ? ", other FAILs: $others" : ""}]"]
}
# the re-simulation takes the corner from the name: the ss_at_25C file refused
set t [clock milliseconds]
set ::env(HATSEL_LIB_DIR) [file join $pvtdir ss_at_25C lib]; set ::env(CORNERS) ss_3p00V_125C; set ::env(RESIM_CELLS) hs33_inv_1
set out [sh "tclsh tests/test_char.tcl"]
unset ::env(HATSEL_LIB_DIR) ::env(CORNERS) ::env(RESIM_CELLS)
set hit [lindex [regexp -inline -line {^FAIL corner_ss_3p00V_125C: .*nom_temperature 25.*$} $out] 0]
record pvt_ss_at_25C - resimulation_corner $t [list [expr {$hit ne ""}] [string range $hit 0 110]]
