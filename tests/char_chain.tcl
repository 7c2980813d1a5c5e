# chain_delay (sourced by tests/test_char.tcl): the chain of
# tests/cases/char_chain.v (input a, output y; instances of our cells) is
# simulated whole from the extracted cells - input ramp 0.1 ns (20-80 %),
# 0.01 pF on y, both edges of a - and the arrival OpenSTA computes at y for
# y rising and y falling (input transition 0.1 ns, load 0.01 pF, input delay
# 0) must equal the simulated a 50 % -> y 50 % delay within 10 %.
# chain_check returns dict sim arr (edge -> ns) off (the edges beyond or
# missing), for the limit guards (tests/char_limits.tcl).
set chain_v [file normalize tests/cases/char_chain.v]
set chain_slew 0.1; set chain_load 0.01
proc chain_insts {} {
    set h [open $::chain_v]; set t [read $h]; close $h
    set out {}
    foreach {- cell inst conns} [regexp -all -inline {\n\s*(hs33_\w+)\s+(\w+)\s*\(([^;]*)\);} $t] {
        set c [dict create]
        foreach {- p n} [regexp -all -inline {\.(\w+)\((\w+)\)} $conns] { dict set c $p $n }
        lappend out [list $cell $inst $c]
    }
    return $out
}
proc chain_decks {lib corner ci} {
    global work chain_slew chain_load
    set V [dict get $ci vdd]
    set insts [chain_insts]
    if {![llength $insts]} { fail chain_delay_$corner "no instance in $::chain_v"; return {} }
    if {[catch {
        set body ""
        foreach i $insts { lassign $i cell inst c; append body [resim::inst $inst $cell $c] \n }
    } err]} { fail chain_delay_$corner $err; return {} }
    set T [expr {$chain_slew / ([dict get $ci hi] - [dict get $ci lo]) * 1e-9}]
    set t0 0.2e-9; set t1 10.2e-9
    append body [resim::pwl va a $V $t0 $t1 $T] "cy y 0 [resim::g [expr {$chain_load * 1e-12}]]\n"
    set vh [resim::g [expr {$V * [dict get $ci in]}]]; set vo [resim::g [expr {$V * [dict get $ci out]}]]
    set d [resim::head [lsort -unique [lmap i $insts {lindex $i 0}]] $ci "chain at [dict get $ci model]"]
    append d $body ".control\nset num_threads=1\ntran 5p 20.2n 0 5p\n"
    foreach {e ie te} [list 1 rise $t0 2 fall $t1] {
        foreach oe {rise fall} { append d "meas tran c${e}_$oe trig v(a) val=$vh $ie=1 targ v(y) val=$vo $oe=1 td=[resim::g $te]\n" }
    }
    append d ".endc\n.end\n"
    set f [file join $work chain_$corner.sp]
    spit $f $d
    return [list $f]
}
proc chain_check {lib corner ci logs} {
    global chain_slew chain_load tol
    set f [file join $::work chain_$corner.sp]
    if {![dict exists $logs $f]} { return "" }
    set v [resim::values [dict get $logs $f]]
    # each input edge gives one output edge: the first crossing after it
    set sim [dict create]
    foreach e {1 2} {
        set best ""
        foreach oe {rise fall} {
            if {[dict exists $v c${e}_$oe] && ($best eq "" || [dict get $v c${e}_$oe] < [lindex $best 1])} { set best [list $oe [dict get $v c${e}_$oe]] }
        }
        if {$best ne ""} { dict set sim [lindex $best 0] [expr {[lindex $best 1] * 1e9}] }
    }
    set msg {}; set off {}; set arrs [dict create]
    foreach oe {rise fall} {
        lassign [sta_run chain_${oe}_$corner [join [list "read_liberty $lib" "read_verilog $::chain_v" \
            "link_design char_chain" "create_clock -name vclk -period 100" \
            "set_input_delay 0 -clock vclk \[all_inputs\]" "set_output_delay 0 -clock vclk \[all_outputs\]" \
            "set_input_transition $chain_slew \[all_inputs\]" "set_load $chain_load \[all_outputs\]" \
            "report_checks -${oe}_to \[get_ports y\] -digits 5"] \n]] rc out
        if {$rc || ![regexp {(-?[0-9.]+)\s+data arrival time} $out -> arr]} { lappend msg "$oe: no OpenSTA arrival"; lappend off $oe; continue }
        dict set arrs $oe $arr
        if {![dict exists $sim $oe]} { lappend msg "$oe: no simulated crossing"; lappend off $oe; continue }
        set s [dict get $sim $oe]; set err [resim::rel $s $arr]
        lappend msg [format "y %s: OpenSTA %.5f ns, simulated %.5f ns (%s %%)" $oe $arr $s [pct $err]]
        if {$err > $tol} { lappend off $oe }
    }
    set what "[join [lmap i [chain_insts] {lindex $i 0}] { -> }]: [join $msg {; }]"
    if {[llength $off]} { fail chain_delay_$corner "$what -- beyond [pct $tol] % or missing: $off" } else { pass chain_delay_$corner $what }
    return [dict create sim $sim arr $arrs off $off]
}
