# A release artifact is never made from the hand-written CDL (issue 13 item
# 8): in a temporary build folder (HATSEL_BUILD) whose extraction of a cell
# is deleted, the characterizer (with and without $CI) and the flip-flop
# circuit test must fail with one line "hatsel: no extracted netlist <file>
# ... make extract" and write nothing; the CDL is taken only when asked for
# by name (-netlist cdl), and said to be for exploration.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source tcl/spice.tcl
proc pass {n m} { puts "PASS $n ($m)" }
proc fail {n m} { puts "FAIL $n: $m" }

set real [file normalize build]
set tmp [file normalize build/noext]
file delete -force $tmp
file mkdir $tmp/ext $tmp/lib
# the layouts are in mag/ (hatsel::magdir); with HATSEL_BUILD set the copy
# looks in $HATSEL_BUILD/mag, so it gets a link to them
set realmag [file normalize mag]
if {![file isdirectory $real/ext] || ![file isdirectory $realmag]} {
    fail noext_setup "no $real/ext or $realmag: run make cells extract"
    exit 1
}
foreach f [glob -directory $real/ext *.spice] { file copy $f $tmp/ext }
file link -symbolic $tmp/mag $realmag
set gone {hs33_inv_1 hs33_dff17}
foreach c $gone { file delete $tmp/ext/$c.spice }

# Run CMD with HATSEL_BUILD=tmp (and ENV pairs); -> {rc output}
proc run {cmd args} {
    set e [list HATSEL_BUILD=$::tmp {*}$args]
    set rc [catch {exec env {*}$e {*}$cmd 2>@1} out]
    return [list $rc $out]
}
proc one_line {name rc out file} {
    set l [lsearch -all -inline -regexp [split $out \n] {^hatsel: }]
    if {$rc && [llength $l] == 1 && [string match "*no extracted netlist*$file*make extract*" [lindex $l 0]]
        && ![llength [glob -nocomplain $::tmp/lib/*]]} {
        pass $name [lindex $l 0]
    } else {
        fail $name "rc=$rc, lines '$l', files [glob -nocomplain -tails -directory $::tmp/lib *]"
    }
}

# 1. the characterizer, auto mode, with and without CI
foreach {name envs} {noext_charlib {} noext_charlib_ci {CI=1}} {
    lassign [run [list tclsh tcl/charlib.tcl -corners tt -cells "hs33_inv_2 hs33_inv_1" -jobs 1 -out $tmp/lib] {*}$envs] rc out
    one_line $name $rc $out hs33_inv_1.spice
}
# 2. the user command at the same prompt (tclsh; Magic sources the same file)
lassign [run [list tclsh << "source tcl/char.tcl; if {\[catch {hatsel::char hs33_inv_1 -corner tt -jobs 1} e\]} { puts stderr \$e; exit 1 }"]] rc out
one_line noext_char_command $rc $out hs33_inv_1.spice
# 3. the flip-flop circuit test
lassign [run [list tclsh tests/test_flops_circuit.tcl hs33_dff17]] rc out
set f [lsearch -all -inline -regexp [split $out \n] {^FAIL hs33_dff17_(function|float|transp|timing_tt): hatsel: no extracted netlist .*hs33_dff17.spice.*make extract}]
if {$rc && [llength $f] == 4 && ![regexp -line {^PASS hs33_dff17_(function|float|transp)} $out]} {
    pass noext_flops_circuit "[llength $f] checks fail: [lindex $f 0]"
} else { fail noext_flops_circuit "rc=$rc: [string range $out 0 400]" }
# 4. controls: the extraction present is taken; the CDL only by name, marked
set ::env(HATSEL_BUILD) $tmp
if {[catch {::hatsel::spice::netfile hs33_inv_2 auto} f] || $f ne "$tmp/ext/hs33_inv_2.spice"} {
    fail noext_control_present "auto gave '$f'"
} else { pass noext_control_present $f }
set rc [catch {exec tclsh << "source tcl/spice.tcl; puts \[::hatsel::spice::netfile hs33_inv_1 cdl\]" 2>@1} out]
if {!$rc && [string match "*hatsel: WARNING*exploration only*" $out] && [string match "*cdl/hs33_inv_1.cdl*" $out]} {
    pass noext_cdl_by_name "[lindex [split $out \n] 0]"
} else { fail noext_cdl_by_name "rc=$rc '$out'" }
unset ::env(HATSEL_BUILD)
file delete -force $tmp
