# Characterize HATSEL cells and write one Liberty per corner.
#   tclsh tcl/charlib.tcl ?-corners "typ slow fast"? ?-cells "hs33_inv_1 ..."?
#                         ?-jobs N? ?-netlist auto|ext|cdl|DIR? ?-out DIR?
# -corners: PVT names (tt_3p30V_25C, ss_3p00V_m40C, ...), the aliases
# typ/slow/fast (tt/ss/ff), or "all": the 15 corners of make allcorners.
# writes <out>/hs33_<pvt name>.lib (default out: <repo>/lib), atomically.
# Needs PDK_ROOT. Netlists: build/ext/<cell>.spice (extracted); a missing
# one fails (run make extract): -netlist auto never takes the hand-written
# CDL. -netlist cdl is for exploration only (marked in the file).

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

proc charlib_main {argv} {
    ::hatsel::check_pdk
    set o [hatsel::char::parse_opts charlib $argv [dict create \
        -corners "typ slow fast" -cells "" -jobs [::hatsel::spice::jobs] \
        -netlist [hatsel::char::netlist_source] -out [file join $::hatsel::root lib]]]
    set corners {}
    set cl [dict get $o -corners]
    if {$cl eq "all"} { set cl [::hatsel::spice::pvt_nominal] }
    foreach c $cl {
        set c [hatsel::char::corner_name $c]
        if {$c ni $corners} { lappend corners $c }
    }
    if {![llength $corners]} { ::hatsel::fail "no corner given" }
    set cells [dict get $o -cells]
    if {![llength $cells]} { set cells [::hatsel::all_cells] }
    foreach c $cells { ::hatsel::parse_name $c }
    # cells these benches cannot describe (signal pins, no function, no seq)
    # are left out, loudly; flip-flops (seq) are characterized (charseq.tcl),
    # latches and clock gates (registry model) and the antenna (charlatch.tcl)
    set keep {}
    foreach c $cells {
        if {[dict get [hatsel::char::cell_info $c] kind] eq "unsupported"} {
            if {[dict exists $hatsel::char::not_characterized $c]} {
                puts stderr "hatsel: WARNING: $c left out of the library: its characterization fails [dict get $hatsel::char::not_characterized $c] (tcl/char.tcl not_characterized)"
            } else {
                puts stderr "hatsel: WARNING: $c has no function, no seq, no latch model, or a seq with a preset; left out of the library"
            }
        } else { lappend keep $c }
    }
    set cells $keep
    if {![llength $cells]} { ::hatsel::fail "no characterizable cell given" }

    # every netlist exists before anything runs (the extraction: a missing
    # one stops here with one line, nothing written)
    foreach c $cells {
        if {[dict get [hatsel::char::cell_info $c] kind] ne "physical"} {
            ::hatsel::spice::netfile $c [dict get $o -netlist]
        }
    }
    set tasks {}
    foreach corner $corners { foreach c $cells { lappend tasks [list $c $corner] } }
    # per-corner progress counters (cells with simulations)
    set k 0
    foreach corner $corners { set ::n($corner) 0; set ::tot($corner) 0; set ::k($corner) [incr k] }
    set ::ncorners [llength $corners]
    foreach t $tasks {
        lassign $t c corner
        if {[dict get [hatsel::char::cell_info $c] kind] ne "physical"} { incr ::tot($corner) }
    }
    set t0 [::tcl::clock::milliseconds]
    set ::t0 $t0
    puts "hatsel: characterizing [llength $cells] cells at [join $corners {, }] with [dict get $o -jobs] jobs"
    flush stdout
    set res [hatsel::char::run_tasks $tasks -jobs [dict get $o -jobs] -netlist [dict get $o -netlist] \
        -progress ::charlib_progress]
    if {[llength $hatsel::char::retried]} {
        puts "hatsel: NOTE [llength $hatsel::char::retried] deck(s) rerun with $hatsel::char::retry_opt after ngspice stopped (timestep too small): [join $hatsel::char::retried {, }]"
    }
    # a corner with a cell that failed is not written (a library lacking a
    # cell is no library); the others are
    set bad {}
    foreach corner $corners {
        set rl {}
        set err {}
        foreach c $cells {
            set r [dict get $res [list $c $corner]]
            if {[dict exists $r error]} { lappend err "$c: [lindex [split [dict get $r error] \n] 0]" }
            lappend rl $r
        }
        if {[llength $err]} {
            foreach e $err { puts stderr "hatsel: $corner not written: [string map {"hatsel: " ""} $e]" }
            lappend bad $corner
            continue
        }
        set f [file join [dict get $o -out] hs33_$corner.lib]
        hatsel::char::write_lib $f hs33_$corner $corner $rl
        puts "hatsel: wrote $f"
    }
    puts [format "hatsel: total %.1f s" [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
    if {[llength $bad]} { ::hatsel::fail "[llength $bad] of [llength $corners] corners not written: [join $bad {, }]" }
}

proc charlib_progress {task secs} {
    lassign $task cell corner
    incr ::n($corner)
    puts [format "\[corner %d of %d %s\] cell %d of %d %s ... %.1f s, elapsed %.0f s" $::k($corner) $::ncorners $corner \
        $::n($corner) $::tot($corner) $cell $secs [expr {([::tcl::clock::milliseconds] - $::t0) / 1000.0}]]
    flush stdout
}

if {[catch {charlib_main $argv} err]} {
    puts stderr $err
    exit 1
}
exit 0
