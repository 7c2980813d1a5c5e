# Rules table checks:
#  - every entry's value is what its source says (the Magic DRC deck, the
#    rule manual text in ../shared/kit, or the kit's tech LEF);
#  - every rule key a generator asks for is in the table;
#  - no generator holds a bare layout number (a decimal literal).
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root tcl rules.tcl]
set manual [file join $root .. shared kit SG13G2_os_layout_rules.txt]
set fh [open $manual]; set mlines [split [read $fh] \n]; close $fh
set techlef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set fh [open $techlef]; set lef [read $fh]; close $fh

# The rule manual text lists each rule as its name on a line of its own, its
# description, then its value on a line of its own. The rule's own value is
# the first such value line after the name (before the next rule); a value
# the description states as the rule's condition (M1.e: "wider than 0.3")
# is accepted too, and said so. Returns {ok how}.
proc manual_find {name v} {
    global mlines
    if {$name eq "Grid"} {
        return [list [expr {[lsearch -glob $mlines "*drawing grid of 5nm*"] >= 0 && $v == 0.005}] "drawing grid of 5nm"]
    }
    set seen {}
    foreach i [lsearch -all -exact $mlines $name] {
        set desc {}
        for {set j [expr {$i + 1}]} {$j < [llength $mlines]} {incr j} {
            set l [string trim [lindex $mlines $j]]
            if {[regexp {^[0-9]+\.[0-9]+$} $l]} { break }
            lappend desc $l
        }
        set own [string trim [lindex $mlines $j]]
        lappend seen $own
        if {$own ne "" && abs($own - $v) < 1e-9} { return [list 1 "own value $own"] }
        foreach num [regexp -all -inline {[0-9]+\.[0-9]+} [join $desc " "]] {
            if {abs($num - $v) < 1e-9} { return [list 1 "condition $num in the rule text"] }
        }
    }
    return [list 0 "own value [expr {[llength $seen] ? [join $seen /] : {not found}}]"]
}

set bad 0
dict for {key e} $hatsel::rules::table {
    lassign $e v name src
    switch -- $src {
        drc.tech.area {
            set t [hatsel::rules::from_tech $name]
            if {$t ne ""} { set t [expr {$t / 1000.0}] }
            if {$t eq "" || abs($t - $v) > 1e-9} { puts "FAIL rule_$key: $name is $v here, $t in the Magic deck"; incr bad }
        }
        drc.tech {
            set t [hatsel::rules::from_tech $name]
            if {$t eq "" || abs($t - $v) > 1e-9} { puts "FAIL rule_$key: $name is $v here, $t in the Magic deck"; incr bad }
        }
        manual {
            lassign [manual_find $name $v] ok how
            if {!$ok} { puts "FAIL rule_$key: $name = $v is not the rule's own value in the rule manual text ($how)"; incr bad }
        }
        techlef {
            lassign [split $name .] layer what
            if {![regexp "LAYER $layer\\M.*?$what\\s+(\[0-9.\]+)\\s*;" $lef -> lv] || abs($lv - $v) > 1e-9} {
                puts "FAIL rule_$key: $name = $v, tech LEF says [expr {[info exists lv] ? $lv : {nothing}}]"; incr bad
            }
        }
        default { puts "FAIL rule_$key: unknown source '$src'"; incr bad }
    }
}
# guard: the value of the rule that follows in the manual (which the old
# 17-line window accepted) must be refused for every manual entry
set refused 0; set tried 0
dict for {key e} $hatsel::rules::table {
    lassign $e v name src
    if {$src ne "manual" || $name eq "Grid"} continue
    set i [lsearch -exact $mlines $name]
    set n 0
    for {set j [expr {$i + 1}]} {$j < [llength $mlines]} {incr j} {
        set l [string trim [lindex $mlines $j]]
        if {[regexp {^[0-9]+\.[0-9]+$} $l] && [incr n] == 2} break
    }
    if {$j >= [llength $mlines] || abs($l - $v) < 1e-9} continue
    incr tried
    if {![lindex [manual_find $name $l] 0]} { incr refused } else { puts "FAIL rules_manual_guard: $name accepts $l, the next rule's value" ; incr bad }
}
if {$tried && $refused == $tried} { puts "PASS rules_manual_guard (the next rule's value refused for $tried manual entries)" } elseif {!$tried} { puts "FAIL rules_manual_guard: no entry to try" }
if {!$bad} { puts "PASS rules_table_sources ([dict size $hatsel::rules::table] entries checked against deck, manual, tech LEF)" }

# every [get key] used in the generators exists
set files [concat [glob [file join $root tcl cells *.tcl]] [file join $root tcl draw.tcl] [file join $root tcl template.tcl]]
set missing {}
foreach f $files {
    set fh [open $f]; set txt [read $fh]; close $fh
    foreach {- k} [regexp -all -inline {\[get ([a-z0-9_]+)\]} $txt] {
        if {![dict exists $hatsel::rules::table $k]} { lappend missing "$k ([file tail $f])" }
    }
}
if {[llength $missing]} { puts "FAIL rules_keys_exist: [join $missing {, }]" } else { puts "PASS rules_keys_exist" }

# no bare layout number: decimal literals in code (comments aside) other than
# the halving/normalising constants 1.0, 2.0 and the named ratio in template.tcl
set lits {}
foreach f $files {
    set fh [open $f]; set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set code [regsub {^\s*#.*} $line ""]
        if {[string match "*variable pn_ratio*" $code]} continue
        foreach {- m} [regexp -all -inline {(?:^|[^0-9A-Za-z_.%])([0-9]*\.[0-9]+)} $code] {
            if {$m ni {1.0 2.0 100.0}} {
                lappend lits "[file tail $f]:$n $m"
            }
        }
    }
    close $fh
}
if {[llength $lits]} { puts "FAIL no_literal_microns: [join $lits {; }]" } else { puts "PASS no_literal_microns ([llength $files] generator files)" }
