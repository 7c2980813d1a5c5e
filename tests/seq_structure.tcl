# Structure of a flop's Liberty group and the damaged copy (sourced by
# tests/test_seq.tcl; uses its pass/fail/slurp and $flops).
# structure_ok: the ff group, the clock pin, rising_edge tables of at least
# 5 x 5, setup/hold tables of at least 3 x 3, leakage per state, the pulse
# widths, the clock pin's power. Prints PASS/FAIL seq_<cell>_<corner>_groups.
proc structure_ok {lib cell corner} {
    set name seq_${cell}_${corner}_groups
    set text [hatsel::lib::text $lib]
    if {![regexp -indices "\n  cell \\($cell\\) \\\{" $text m]} { fail $name "$cell is not in $lib (make lib)"; return 0 }
    set body [lindex [regexp -inline -start [lindex $m 0] "\n  cell \\($cell\\) \\\{.*?\n  \\\}\n" $text] 0]
    set pins [dict get $::flops $cell]
    lassign [list [dict get $pins clk] [dict get $pins d] [dict get $pins q]] ck d q
    # a clear pin sits between D and Q in the when-states
    if {[dict exists $pins rb]} { set d "$d&[dict get $pins rb]" }
    set miss {}
    foreach re [list "ff \\(IQ, IQN\\) \\\{\\s+next_state : \"[lindex [split $d &] 0]\";\\s+clocked_on : \"$ck\";" {clock : true;} \
            {function : "IQ";} {timing_type : rising_edge;} {timing_type : setup_rising;} \
            {timing_type : hold_rising;} {cell_leakage_power : } "when : \"$ck&$d&$q\[&\"\]" \
            "related_pin : \"$ck\";\\s+rise_power" {min_pulse_width_high : }] {
        if {![regexp $re $body]} { lappend miss $re }
    }
    set sizes {}
    foreach {tt min} {rising_edge 5 setup_rising 3 hold_rising 3} {
        set re "timing_type : $tt;.*?index_1 \\(\"(\[^\"\]*)\"\\);\\s*index_2 \\(\"(\[^\"\]*)\"\\);"
        if {![regexp $re $body -> i1 i2]} { lappend miss "$tt table"; continue }
        set n1 [llength [split $i1 ,]]; set n2 [llength [split $i2 ,]]
        lappend sizes "$tt ${n1}x$n2"
        if {$n1 < $min || $n2 < $min} { lappend miss "$tt ${n1}x$n2 < ${min}x$min" }
    }
    if {[llength $miss]} { fail $name "missing: $miss"; return 0 }
    pass $name "ff, clock, [join $sizes {, }], leakage per state"
    return 1
}
# A copy of LIB with the CLK->Q cell_rise and the setup rise_constraint
# tables halved; returns its path.
proc damaged_copy {lib out} {
    set dtext ""; set state ""; set half 0
    foreach line [split [slurp $lib] \n] {
        if {[regexp {^\s+timing_type : (\w+);} $line -> ty]} { set state $ty }
        if {[regexp {^\s+(cell_rise|rise_constraint) \(} $line -> grp]} {
            set half [expr {($grp eq "cell_rise" && $state eq "rising_edge") || ($grp eq "rise_constraint" && $state eq "setup_rising")}]
        }
        if {$half && [regexp {^\s+"[-0-9., ]+"} $line] && ![regexp {index_} $line]} {
            regsub -all {\-?[0-9]+\.[0-9]+} $line {[format %.5f [expr {\0 / 2.0}]]} line
            set line [subst -novariables -nobackslashes $line]
        }
        if {[regexp {^\s+\}$} $line]} { set half 0 }
        append dtext $line \n
    }
    resim::spit $out [string range $dtext 0 end-1]
    return $out
}
