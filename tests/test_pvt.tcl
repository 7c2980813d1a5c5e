# Corners and constraints against their names and stated values (issue 26):
#   tclsh tests/test_pvt.tcl ?ROOT?
# ROOT (default: this checkout) is where lib/, tcl/, flow/ and README.md are
# read from (the damaged copies of checks/mutate_pvt.tcl use it).
# A PVT name says its corner: hs33_ss_3p00V_125C.lib is process mos_ss,
# VDD 3.00 V, 125 C. The name is decoded here on its own (decode, below),
# never through the engine's table, and compared with:
#   pvt_table        the engine's table (tcl/spice.tcl hatsel::spice::pvt)
#                    for every name it accepts and every alias;
#   pvt_readme       the README's table of the committed corners (make lib:
#                    typ, slow, fast) = the engine's aliases = flow/corners.txt
#                    (typ, slow, fast roles) = the committed lib/hs33_*.lib;
#   pvt_<corner>     every place a committed Liberty states its corner:
#                    library name, the comment, nom_voltage, nom_temperature,
#                    operating_conditions (name, comment, voltage,
#                    temperature), default_operating_conditions, voltage_map;
#   pvt_sdc          flow/constraint.sdc (evaluated, every command recorded)
#                    against the values flow/report_block.md states for it
#                    (docs/block.md's files table): clock period and
#                    uncertainty, I/O delays, input transitions, loads; a
#                    command it does not state (a derate, a limit) FAILs.
# (The re-simulation benches, tests/resim.tcl, take their corner from the
# file's name too and refuse a file whose header says otherwise.)
set root [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file dirname [file normalize [info script]]]]}]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root tcl hatsel.tcl]
set ::nfail 0
proc pass {n why} { puts "PASS $n ($why)" }
proc fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc num_eq {a b} { expr {[string is double -strict $a] && abs($a - $b) < 1e-9} }

# corner name -> dict process model vdd temp, from the name's own spelling
proc decode {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_([0-9])p([0-9]{2})V_(m?)([0-9]+)C$} $name -> p v1 v2 m t]} { return "" }
    dict create process $p model mos_$p vdd [expr {double("$v1.$v2")}] temp [expr {$m eq "m" ? -$t : $t}]
}

# ---- the engine's table -------------------------------------------------------
set bad {}; set n 0
foreach p $::hatsel::spice::processes {
    foreach v [dict keys $::hatsel::spice::volts] {
        foreach t [dict keys $::hatsel::spice::temps] {
            set name ${p}_${v}V_${t}C; incr n
            set want [decode $name]
            if {$want eq ""} { lappend bad "$name: not a PVT name"; continue }
            set got [hatsel::spice::pvt $name]
            foreach k {model vdd temp} {
                if {[dict get $got $k] ne [dict get $want $k] && !([string is double -strict [dict get $got $k]] && [num_eq [dict get $got $k] [dict get $want $k]])} {
                    lappend bad "$name: $k [dict get $got $k] (want [dict get $want $k])"
                }
            }
        }
    }
}
dict for {a name} $::hatsel::spice::aliases {
    if {[dict get [hatsel::spice::pvt $a] name] ne $name} { lappend bad "alias $a: [dict get [hatsel::spice::pvt $a] name] (want $name)" }
}
if {[llength $bad]} { fail pvt_table "tcl/spice.tcl: [join $bad {; }]" } else { pass pvt_table "$n PVT names and [dict size $::hatsel::spice::aliases] aliases: model, VDD and temperature as the names spell them" }

# ---- README, aliases, flow/corners.txt, lib/ ---------------------------------------
set readme [slurp $root/README.md]
set bad {}
if {![regexp {`make lib` \| Liberty lib/hs33_<corner>\.lib at typ (\S+), slow (\S+), fast (\S+) \(committed\)} $readme -> rt rs rf]} {
    fail pvt_readme "README.md: no make lib row naming the typ, slow and fast corners"; set stated {}
} else {
    set stated [dict create typ $rt slow $rs fast $rf]
    dict for {role c} $stated {
        if {[decode $c] eq ""} { lappend bad "README's $role corner $c is not a PVT name" }
        if {![dict exists $::hatsel::spice::aliases $role] || [dict get $::hatsel::spice::aliases $role] ne $c} {
            lappend bad "tcl/spice.tcl alias $role is [expr {[dict exists $::hatsel::spice::aliases $role] ? [dict get $::hatsel::spice::aliases $role] : "missing"}] (README: $c)"
        }
    }
    # the flows' corner file: NAME FILE ROLE
    set roles [dict create]
    foreach l [split [slurp $root/flow/corners.txt] \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        lassign $l cn f role
        if {![regexp {^lib/hs33_(.+)\.lib$} $f -> c]} { lappend bad "flow/corners.txt: $cn names $f, not lib/hs33_<corner>.lib"; continue }
        dict set roles $role $c
        if {![dict exists $stated $role]} { lappend bad "flow/corners.txt: $cn has role $role (README states typ, slow, fast)"; continue }
        if {$c ne [dict get $stated $role]} { lappend bad "flow/corners.txt: role $role ($cn) reads $f, README states hs33_[dict get $stated $role].lib" }
        if {[dict get [decode $c] process] ne $cn} { lappend bad "flow/corners.txt: corner $cn reads $f, a [dict get [decode $c] process] file" }
    }
    foreach role [dict keys $stated] { if {![dict exists $roles $role]} { lappend bad "flow/corners.txt: no $role corner" } }
    set files [lsort [lmap f [glob -nocomplain -directory $root/lib hs33_*.lib] {regsub {^hs33_(.*)\.lib$} [file tail $f] {\1}}]]
    if {$files ne [lsort [dict values $stated]]} { lappend bad "lib/ holds [join $files {, }]; README states [join [dict values $stated] {, }]" }
    if {[llength $bad]} { fail pvt_readme [join $bad {; }] } else { pass pvt_readme "README, tcl/spice.tcl aliases, flow/corners.txt and lib/: typ $rt, slow $rs (setup), fast $rf (hold)" }
}

# ---- every committed Liberty's header ---------------------------------------------
foreach f [lsort [glob -nocomplain -directory $root/lib hs33_*.lib]] {
    set c [regsub {^hs33_(.*)\.lib$} [file tail $f] {\1}]
    set w [decode $c]
    if {$w eq ""} { fail pvt_$c "[file tail $f]: the name is not hs33_<process>_<v>V_<t>C.lib"; continue }
    set V [dict get $w vdd]; set T [dict get $w temp]; set M [dict get $w model]
    # the header: everything before the first lu_table_template
    set t [slurp $f]; set h [string range $t 0 [string first "lu_table_template" $t]]
    set bad {}
    proc field {re what want} {
        upvar h h bad bad
        if {![regexp -- $re $h -> got]} { lappend bad "no $what"; return }
        if {[string is double -strict $want] ? ![num_eq $got $want] : $got ne $want} { lappend bad "$what $got (want $want)" }
    }
    field {library \(([^)]*)\)} "library name" hs33_$c
    field {comment : "[^"]*corner ([^ :(]+)} "comment corner" $c
    field {comment : "[^"]*process (mos_\w+)} "comment process" $M
    field {comment : "[^"]*VDD ([-0-9.]+) V} "comment VDD" $V
    field {comment : "[^"]*T ([-0-9.]+) C} "comment T" $T
    field {nom_voltage : ([^;]+);} nom_voltage $V
    field {nom_temperature : ([^;]+);} nom_temperature $T
    field {operating_conditions \(([^)]*)\)} "operating_conditions name" $c
    field {operating_conditions[^\{]*\{\s*/\* process (\S+)} "operating_conditions comment process" $M
    field {operating_conditions[^\{]*\{\s*/\*[^*]*VDD ([-0-9.]+) V} "operating_conditions comment VDD" $V
    field {operating_conditions[^\{]*\{\s*/\*[^*]*T ([-0-9.]+) C} "operating_conditions comment T" $T
    field {operating_conditions[^\}]*\svoltage : ([^;]+);} "operating_conditions voltage" $V
    field {operating_conditions[^\}]*\stemperature : ([^;]+);} "operating_conditions temperature" $T
    field {default_operating_conditions : ([^;]+);} default_operating_conditions $c
    field {voltage_map \(VDD, ([^)]+)\)} "voltage_map VDD" $V
    field {voltage_map \(VSS, ([^)]+)\)} "voltage_map VSS" 0
    if {[llength $bad]} { fail pvt_$c "[file tail $f]: [join $bad {; }]" } else { pass pvt_$c "[file tail $f]: $M, VDD $V V, $T C in its name, comment, nom_*, operating_conditions and voltage_map" }
}

# ---- flow/constraint.sdc against its stated values -----------------------------------
# stated: the files table of flow/report_block.md (docs/block.md), e.g.
# "| flow/constraint.sdc | CLK 10 ns (uncertainty 0.1 ns), I/O delays 2 ns, input transitions 0.2 ns, 10 fF loads, no derates |"
set rb [slurp $root/flow/report_block.md]
if {![regexp -line {^\| flow/constraint\.sdc \| CLK ([0-9.]+) ns \(uncertainty ([0-9.]+) ns\), I/O delays ([0-9.]+) ns, input transitions ([0-9.]+) ns, ([0-9.]+) fF loads, no derates \|} $rb -> s_per s_unc s_io s_tr s_load]} {
    fail pvt_sdc "flow/report_block.md: no files-table row stating flow/constraint.sdc's clock, uncertainty, I/O delays, input transitions and loads"
} else {
    # the SDC evaluated with every command recorded (the names OpenSTA reads)
    set sdc [interp create -safe]
    set ::sdc_cmds {}
    foreach cmd {create_clock set_clock_uncertainty set_input_delay set_output_delay set_input_transition set_load} {
        interp alias $sdc $cmd {} apply {{cmd args} { lappend ::sdc_cmds [list $cmd {*}$args]; return $cmd }} $cmd
    }
    foreach cmd {get_ports get_clocks} { interp alias $sdc $cmd {} apply {{cmd args} { return [list $cmd {*}$args] }} $cmd }
    interp alias $sdc unknown {} apply {{args} { lappend ::sdc_cmds [list UNSTATED {*}$args]; return "" }}
    set bad {}
    if {[catch {$sdc eval [slurp $root/flow/constraint.sdc]} e]} { lappend bad "flow/constraint.sdc does not evaluate: $e" }
    interp delete $sdc
    set seen [dict create]
    foreach c $::sdc_cmds {
        set cmd [lindex $c 0]; dict incr seen $cmd
        # the value: the first argument that is a number
        set v [lsearch -inline -regexp [lrange $c 1 end] {^-?[0-9.]+$}]
        switch -- $cmd {
            create_clock { set i [lsearch $c -period]; set v [lindex $c [expr {$i + 1}]]; set want $s_per; set what "clock period" }
            set_clock_uncertainty { set want $s_unc; set what "clock uncertainty" }
            set_input_delay - set_output_delay { set want $s_io; set what [string map {set_ "" _ " "} $cmd] }
            set_input_transition { set want $s_tr; set what "input transition" }
            set_load { set want [expr {$s_load / 1000.0}]; set what "load (pF)" }
            default { lappend bad "a command flow/report_block.md does not state: [lrange $c 1 end]"; continue }
        }
        if {![num_eq $v $want]} { lappend bad "$what $v (stated $want)" }
    }
    foreach cmd {create_clock set_clock_uncertainty set_input_delay set_output_delay set_input_transition set_load} {
        if {![dict exists $seen $cmd]} { lappend bad "no $cmd" }
    }
    if {[llength $bad]} { fail pvt_sdc "flow/constraint.sdc against flow/report_block.md: [join $bad {; }]" } else {
        pass pvt_sdc "flow/constraint.sdc: clock $s_per ns, uncertainty $s_unc ns, I/O delays $s_io ns, input transitions $s_tr ns, loads $s_load fF, nothing else, as stated"
    }
}
exit [expr {$::nfail ? 1 : 0}]
