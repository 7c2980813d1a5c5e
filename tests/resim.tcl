# The re-simulation bench of tests/test_char.tcl and tests/test_seq.tcl,
# written apart from the characterizer (tcl/char.tcl, tcl/charseq.tcl): no
# deck code, stimulus, threshold or measure of theirs is used. What it takes
# from elsewhere: the Liberty under test (read with tcl/liberty.tcl: corner,
# thresholds, tables, when-conditions, functions), the registry (cell list),
# the Magic extraction build/ext/<cell>.spice and the kit's models.
# Corner: the model section is mos_<corner> of cornerMOShv.lib, VDD and
# temperature are the Liberty's nom_voltage / nom_temperature.
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl hatsel.tcl]

namespace eval resim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work ""
    variable extdir ""

    proc setup {name} {
        variable work; variable root; variable extdir
        set work [file join [hatsel::builddir] $name]
        file delete -force $work; file mkdir $work
        file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $work/.spiceinit
        set extdir [file join [hatsel::builddir] ext]
    }
    # The common head of a re-simulation test (test_char, test_seq): work
    # folder NAME, the Liberty folder ($HATSEL_LIB_DIR, else lib/), its
    # corners ($CORNERS, else the slow and fast files: typ is regenerated
    # byte for byte by tests/test_libregen.tcl), the 10 % tolerance and the
    # PASS/FAIL printers (::nfail counts the FAILs).
    proc suite {name} {
        setup $name
        set ::work [set [namespace current]::work]
        set ::libdir [expr {[info exists ::env(HATSEL_LIB_DIR)] ? $::env(HATSEL_LIB_DIR) : "lib"}]
        set ::corners [expr {[info exists ::env(CORNERS)] ? $::env(CORNERS) : "ss_3p00V_125C ff_3p60V_m40C"}]
        set ::tol 0.10
        set ::nfail 0
        proc ::pass {n {why ""}} { puts "PASS $n[expr {$why ne "" ? " ($why)" : ""}]" }
        proc ::fail {n why} { incr ::nfail; puts "FAIL $n: $why" }
        proc ::pct {x} { format %.1f [expr {$x * 100}] }
    }
    # Step control of the re-simulation transients (the edge benches; the
    # leakage transients keep their own): ngspice's truncation-error
    # tolerance trtol at 0.1 (its default 7) under each bench's step cap,
    # so that an output edge of tens of ps under a slow input ramp is
    # resolved. Against a 2 ps cap (tt, hs33_buf_1, and2_1, mux2_1,
    # clkbuf_4 at 2.5 ns and the smallest load): output slews within
    # 0.7 %, where the default trtol gave up to 6 % (0.0762 ns for
    # 0.0731), at no more CPU.
    proc stepopt {} { return "option trtol=0.1\n" }
    proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
    proc g {x} { format %.6g $x }

    # ---- the Liberty -----------------------------------------------------
    # Corner facts of LIB (file hs33_<corner>.lib): dict model vdd temp and
    # the thresholds as fractions: in out lo hi.
    proc corner {lib} {
        if {![regexp {_(\w+)\.lib$} [file tail $lib] -> c]} { error "no corner in the name of $lib" }
        # a PVT name (hs33_ss_3p00V_125C.lib): the model section of its process
        regexp {^(tt|ss|ff|sf|fs)_\d} $c -> c
        set d [dict create model mos_$c]
        foreach {k a} {vdd nom_voltage temp nom_temperature in input_threshold_pct_rise
                       out output_threshold_pct_rise lo slew_lower_threshold_pct_rise hi slew_upper_threshold_pct_rise} {
            set v [hatsel::lib::lib_attr $lib $a]
            if {![string is double -strict $v]} { error "$lib: no $a" }
            dict set d $k [expr {$k in {vdd temp} ? $v : $v / 100.0}]
        }
        if {[hatsel::lib::lib_attr $lib slew_derate_from_library] ni {1 1.0}} { error "$lib: slew_derate_from_library is not 1" }
        return $d
    }
    # Pins of CELL: dict name -> parsed pin group
    proc pins {lib cell} {
        set out [dict create]
        foreach it [hatsel::lib::cell $lib $cell] {
            if {[lindex $it 0] eq "group" && [lindex $it 1] eq "pin"} { dict set out [lindex $it 2 0] [lindex $it 3] }
        }
        return $out
    }
    # A table group TB of a timing/constraint group: {index_1 index_2 values}
    proc table {tg name} {
        set tb [lindex [hatsel::lib::groups $tg $name] 0]
        if {$tb eq ""} { return "" }
        return [list [hatsel::lib::nums [hatsel::lib::complex $tb index_1]] \
                     [hatsel::lib::nums [hatsel::lib::complex $tb index_2]] \
                     [hatsel::lib::nums [hatsel::lib::complex $tb values]]]
    }
    proc at {tab x y} { lassign $tab i1 i2 v; hatsel::lib::interp2 $i1 $i2 $v $x $y }
    # The three test points of a table {i1 i2 v}: its last corner (largest
    # index_1, largest index_2); the slow-input, light-load corner (largest
    # index_1, smallest index_2), where a multi-stage cell's output
    # switches in tens of ps under a slow input ramp, so a step control
    # that follows the input shows there (issue 20); and half-way between
    # indices 3 and 4 of both (where linear interpolation is least exact);
    # fewer than 5 indices: half-way between the two middle ones.
    proc points {tab} {
        lassign $tab i1 i2
        set out [list [list corner [lindex $i1 end] [lindex $i2 end]] [list slowlight [lindex $i1 end] [lindex $i2 0]]]
        set mid {}
        foreach ix [list $i1 $i2] {
            set k [expr {[llength $ix] >= 5 ? 3 : max(0, [llength $ix] / 2 - 1)}]
            lappend mid [expr {([lindex $ix $k] + [lindex $ix [expr {min($k + 1, [llength $ix] - 1)}]]) / 2.0}]
        }
        lappend out [list interior {*}$mid]
        return $out
    }

    # ---- Boolean functions (Liberty syntax: ! & | ^ ( )) --------------------
    proc evalfn {e vals} {
        set x [string map {! "!" & "&&" | "||" ^ "^" + "||" * "&&" "'" ""} $e]
        dict for {k v} $vals { set x [regsub -all "\\m$k\\M" $x $v] }
        expr "($x) ? 1 : 0"
    }
    # when "A0&!A1" -> dict A0 1 A1 0
    proc when_state {w} {
        set d [dict create]
        foreach t [split $w &] {
            set t [string trim $t]
            if {[string index $t 0] eq "!"} { dict set d [string range $t 1 end] 0 } else { dict set d $t 1 }
        }
        return $d
    }
    # every assignment of NAMES: list of dicts
    proc states {names} {
        set out {}
        for {set k 0} {$k < (1 << [llength $names])} {incr k} {
            set d [dict create]; set b 0
            foreach n $names { dict set d $n [expr {($k >> $b) & 1}]; incr b }
            lappend out $d
        }
        return $out
    }

    # ---- netlists and decks ----------------------------------------------
    # Ports of CELL's extraction (order of its .subckt line); no fallback.
    proc ports {cell} {
        variable extdir
        set f [file join $extdir $cell.spice]
        if {![file readable $f]} { error "no extracted netlist $f (make extract)" }
        set h [open $f]; set t [read $h]; close $h
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> p]} { error "no .subckt $cell in $f" }
        return $p
    }
    # An instance line: CONN maps pin -> node; VDD/VSS default to vdd/0.
    proc inst {name cell conn} {
        set nodes {}
        foreach p [ports $cell] {
            if {[dict exists $conn $p]} { lappend nodes [dict get $conn $p] } elseif {$p eq "VDD"} { lappend nodes vdd } elseif {
                $p eq "VSS"} { lappend nodes 0 } else { error "$cell: port $p of the extraction is not connected" }
        }
        return "x$name [join $nodes] $cell"
    }
    proc head {cells cinfo title} {
        variable extdir
        set d "* $title (tests/resim.tcl)\n.lib cornerMOShv.lib [dict get $cinfo model]\n.temp [dict get $cinfo temp]\n"
        append d ".options reltol=1e-4\n"
        foreach c [lsort -unique $cells] { append d ".include [file normalize [file join $extdir $c.spice]]\n" }
        append d "vsupply vdd 0 [g [dict get $cinfo vdd]]\n"
        return $d
    }
    # A linear ramp source: 0 -> V at T0 over R, back to 0 at T1 over R
    # (or V -> 0 -> V when INV).
    proc pwl {name node v t0 t1 r {inv 0}} {
        lassign [expr {$inv ? [list $v 0] : [list 0 $v]}] a b
        return "$name $node 0 pwl(0 $a [g $t0] $a [g [expr {$t0 + $r}]] $b [g $t1] $b [g [expr {$t1 + $r}]] $a)\n"
    }

    # ---- the pool: every deck in its own ngspice, at most JOBS at a time --
    proc jobs {} {
        if {[info exists ::env(RESIM_JOBS)]} { return $::env(RESIM_JOBS) }
        # (nproc answers OMP_NUM_THREADS, which is 1 here)
        set n [exec env -u OMP_NUM_THREADS nproc]
        return [expr {min($n, 3)}]
    }
    variable pending; variable logs; variable running
    proc run {decks} {
        variable work; variable pending; variable logs; variable running
        set pending $decks; set logs [dict create]; set running 0
        set t0 [clock milliseconds]; set n [llength $decks]
        while {[llength $pending] || $running} {
            while {$running < [jobs] && [llength $pending]} {
                set d [lindex $pending 0]; set pending [lrange $pending 1 end]
                set fh [open "|sh -c {cd $work && exec ngspice -b [file tail $d] 2>&1}" r]
                fconfigure $fh -blocking 0
                dict set logs $d ""
                fileevent $fh readable [list resim::collect $fh $d]
                incr running
            }
            vwait resim::running
            puts stderr [format "resim: %d of %d decks done, %.0f s" [expr {$n - [llength $pending] - $running}] $n [expr {([clock milliseconds] - $t0) / 1000.0}]]
        }
        return $logs
    }
    proc collect {fh d} {
        variable logs; variable running
        dict append logs $d [read $fh]
        if {[eof $fh]} { catch {close $fh}; incr running -1 }
    }
    # Values "name = number" a log printed (print/meas): dict; a measure
    # that failed is absent.
    proc values {log} {
        set v [dict create]
        foreach {- k x} [regexp -all -inline -line {^(\w+)\s*=\s*([-+0-9.eE]+)} $log] {
            if {[string is double -strict $x]} { dict set v [string tolower $k] $x }
        }
        return $v
    }
    # relative error, guarded for values near 0
    proc rel {sim lib} { expr {abs($lib - $sim) / max(abs($sim), 1e-12)} }
}
