# Runner, table and command line of the PVT grid and Monte Carlo
# (sourced by bench/flops/grid.tcl; see there for what is checked).
namespace eval grid {
    # Run CHECKS at POINTS for DRIVERS (SEEDS: Monte Carlo samples, "" for
    # none; with seeds the point's process section gets _mismatch). Decks go
    # to build/flops/TAG, one ngspice per deck, JOBS at once, all in one pool
    # (a chunk per point: every driver, up to 10 seeds), so that no core
    # waits for a chunk's longest deck; a progress line is printed as each
    # chunk's last deck ends. Returns a dict point,driver,seed -> list of
    # {kind ok msg cq}.
    proc run {cell net tag pts drivers checks {seeds {""}} {jobs 3} {quiet 0}} {
        variable prog
        set dir [flops::rundir $tag]
        set n [expr {[llength $pts] * [llength $drivers] * [llength $seeds]}]
        set batch {}
        array unset prog
        set prog(t0) [clock seconds]; set prog(i) 0; set prog(n) $n; set prog(quiet) $quiet
        set prog(drivers) $drivers; set prog(cell) $cell
        set c 0
        foreach pt $pts {
            for {set j 0} {$j < [llength $seeds]} {incr j 10} {
                set ss [lrange $seeds $j [expr {$j + 9}]]
                set m 0
                foreach drv $drivers {
                    foreach s $ss {
                        set p $pt
                        if {$s ne ""} { set p "$pt/mos_[lindex [split $pt _] 0]_mismatch" }
                        foreach jm [point_decks $cell $net $p $drv $dir $checks $s] {
                            lappend batch [list $pt,$drv,$s {*}$jm]
                            lappend prog(of) $c
                            incr m
                        }
                    }
                }
                set prog(left,$c) $m; set prog(pt,$c) $pt; set prog(runs,$c) [expr {[llength $drivers] * [llength $ss]}]
                incr c
            }
        }
        set prog(batch) $batch
        set decks [lmap b $batch {lindex $b 1}]
        set logs [flops::run_decks $decks $jobs ::grid::deck_done]
        set logs [retry_gear $decks $logs $jobs]
        set res {}
        foreach b $batch log $logs {
            lassign $b key job meta
            dict lappend res $key [judge $meta $log "$cell $key [lindex $job 1]"]
        }
        return $res
    }
    # Pool callback: deck I ended; when it was its chunk's last, the chunk's
    # verdict so far (a deck ngspice gave up on is rerun at the end) and
    # the progress line.
    proc deck_done {i} {
        variable prog
        set c [lindex $prog(of) $i]
        if {[incr prog(left,$c) -1] > 0} return
        incr prog(i) $prog(runs,$c)
        if {$prog(quiet)} return
        set bad 0; set again 0
        foreach k [lsearch -all $prog(of) $c] {
            lassign [lindex $prog(batch) $k] key job meta
            set log [::hatsel::spice::slurp [file join {*}$job].log]
            if {[string first "Timestep too small" $log] >= 0} { incr again; continue }
            if {![lindex [judge $meta $log "$prog(cell) $key [lindex $job 1]"] 1]} { incr bad }
        }
        set v [expr {$bad ? "$bad FAILED" : "ok"}]
        if {$again} { append v ", $again to rerun" }
        puts [format "# %4d of %d  %-16s %-10s %s  %4ds" $prog(i) $prog(n) $prog(pt,$c) $prog(drivers) $v [expr {[clock seconds] - $prog(t0)}]]
        flush stdout
    }

    # A deck that ngspice gave up on ("Timestep too small": seen with the
    # extracted inverter driving D at ff -40 C, at a different time step by
    # step size) runs again with other integration options, in turn; every
    # retry is listed in ::grid::retried and printed. The circuit checks
    # stay the same.
    variable retried {}
    variable fallbacks {{method=gear maxord=2} {rshunt=1e12} {method=trap trtol=1}}
    proc retry_gear {jobs logs n} {
        variable retried; variable fallbacks
        set k 0
        foreach opt $fallbacks {
            set again {}; set idx {}
            foreach job $jobs log $logs i [lsearch -all $jobs *] {
                if {[string first "Timestep too small" $log] < 0} continue
                lassign $job dir f
                set fh [open $dir/$f]; set d [read $fh]; close $fh
                regsub {\.option num_threads=1\n} $d ".option num_threads=1 $opt\n" d
                lappend again [flops::writedeck $dir r[incr k]_$f $d]; lappend idx $i
                lappend retried "$f ($opt)"
            }
            if {![llength $again]} break
            foreach i $idx log [flops::run_decks $again $n] { lset logs $i $log }
        }
        return $logs
    }

    # Summary of one key's results: {ok cqrise cqfall why}
    proc summary {vs} {
        set ok 1; set cr 0; set cf 0; set why {}
        foreach v $vs {
            lassign $v kind k msg cq
            if {!$k} { set ok 0; lappend why "$kind: $msg" }
            if {[llength $cq] == 2} {
                set cr [expr {max($cr, [lindex $cq 0])}]; set cf [expr {max($cf, [lindex $cq 1])}]
            }
        }
        return [list $ok $cr $cf [join $why "; "]]
    }

    # Header lines of a table with a pass/fail and a clock-to-Q column per
    # name in COLS (drivers, or flops in bench/flops/allgrid.tcl)
    proc head {cols} {
        set hdr "| point |"; set sep "|---|"
        foreach c $cols { append hdr " $c | $c clock-to-Q r/f (ns) |"; append sep "---|---|" }
        return [list $hdr $sep]
    }
    # Markdown table: one row per point, per driver pass/fail and the worst
    # clock-to-Q (ns, Q rising / falling) over the random sequence.
    proc table {res pts drivers} {
        set out [head $drivers]
        set fails {}
        foreach pt $pts {
            set row "| $pt |"
            foreach drv $drivers {
                if {![dict exists $res $pt,$drv,]} { append row " - | - |"; continue }
                lassign [summary [dict get $res $pt,$drv,]] ok cr cf why
                append row [format " %s | %.3f / %.3f |" [expr {$ok ? "pass" : "FAIL"}] $cr $cf]
                if {!$ok} { lappend fails "$pt $drv: $why" }
            }
            lappend out $row
        }
        return [list [join $out \n] $fails]
    }

    # Monte Carlo summary over seeds at one point/driver: {nfail n cq-stats}
    proc mc_summary {res pt drv seeds} {
        set nf 0; set crs {}; set cfs {}; set why {}
        foreach s $seeds {
            lassign [summary [dict get $res $pt,$drv,$s]] ok cr cf w
            if {!$ok} { incr nf; lappend why "seed $s: $w" }
            if {$cr > 0} { lappend crs $cr; lappend cfs $cf }
        }
        return [list $nf [llength $seeds] [stats $crs] [stats $cfs] [lrange $why 0 2]]
    }
    proc stats {xs} {
        if {![llength $xs]} { return {0 0 0 0} }
        set n [llength $xs]; set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set v 0.0; foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
        return [list $m [expr {sqrt($v / max(1, $n - 1))}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }

    # The worst point of a grid run: a failing one if any, else the one with
    # the largest clock-to-Q.
    proc worst {res pts drivers} {
        set best ""; set bv -1
        foreach pt $pts {
            foreach drv $drivers {
                if {![dict exists $res $pt,$drv,]} continue
                lassign [summary [dict get $res $pt,$drv,]] ok cr cf
                set v [expr {$ok ? max($cr, $cf) : 1e9}]
                if {$v > $bv} { set bv $v; set best $pt }
            }
        }
        return $best
    }
}

# ---- command line ------------------------------------------------------
proc grid_main {argv} {
    set usage "usage: tclsh bench/flops/grid.tcl CELL NETFILE ?-points all|ci|LIST? ?-drivers LIST? ?-checks LIST? ?-mc N? ?-mcpoints LIST? ?-mcchecks LIST? ?-jobs N? ?-bits N? ?-tag NAME? ?-md FILE?"
    if {[llength $argv] < 2 || [llength $argv] % 2} { puts stderr "hatsel: $usage"; exit 2 }
    lassign $argv cell net
    set o [dict create -points all -drivers {ideal inv1} -checks {function transp float} \
        -mc 0 -mcpoints {tt_3p30V_25C worst} -mcchecks {function transp} -jobs 3 -tag grid_$cell -bits 48 -md ""]
    foreach {k v} [lrange $argv 2 end] {
        if {![dict exists $o $k]} { puts stderr "hatsel: unknown option $k; $usage"; exit 2 }
        dict set o $k $v
    }
    foreach k {-mc -jobs -bits} {
        if {![string is integer -strict [dict get $o $k]] || [dict get $o $k] < 0} {
            puts stderr "hatsel: $k takes a whole number, not '[dict get $o $k]'"; exit 2
        }
    }
    set grid::nbits [dict get $o -bits]
    foreach {k allowed} {-drivers {ideal inv1} -checks {function transp float} -mcchecks {function transp float}} {
        foreach v [dict get $o $k] {
            if {$v ni $allowed} { puts stderr "hatsel: $k: unknown '$v' (allowed: $allowed)"; exit 2 }
        }
    }
    if {![file exists $net]} { puts stderr "hatsel: no netlist $net"; exit 2 }
    set net [file normalize $net]
    if {[file extension $net] eq ".cdl"} {
        set net [flops::cdl2spice $net [file join $flops::root build flops $cell.spice]]
    }
    if {[catch {set pts [grid::points [dict get $o -points]]} e]} { puts stderr $e; exit 2 }
    set drivers [dict get $o -drivers]
    set checks [dict get $o -checks]
    set jobs [dict get $o -jobs]
    set tag [dict get $o -tag]
    set bad 0
    puts "# $cell ([file tail $net]): [llength $pts] points x drivers {$drivers}, checks {$checks}, $jobs jobs"
    set res [grid::run $cell $net $tag $pts $drivers $checks {""} $jobs]
    if {[llength $grid::retried]} { puts "# NOTE [llength $grid::retried] deck(s) rerun with other integration options after ngspice stopped (timestep too small): $grid::retried" }
    lassign [grid::table $res $pts $drivers] tbl fails
    puts $tbl
    foreach f $fails { puts "# FAIL $f" }
    set md [list "# $cell at the PVT grid" "" \
        "Made by \`make flopgrid CELL=$cell\` (bench/flops/grid.tcl) on [file tail $net], checks {$checks} at each point (function: $grid::nbits random bits at 50 MHz, D also toggling while CLK is high and while it is low; transparency; floating nodes: 8 states, +-1 uA), D from {$drivers} (ideal source, hs33_inv_1); pass/fail and the worst clock-to-Q (CLK pin 50 % to Q 50 %, 10 fF) over the random sequence." "" $tbl]
    set np [expr {[llength $pts] * [llength $drivers]}]
    if {[llength $fails]} {
        puts "FAIL ${cell}_grid: [llength $fails] of $np point/driver runs failed"; set bad 1
    } else { puts "PASS ${cell}_grid ($np point/driver runs, checks $checks)" }
    set nmc [dict get $o -mc]
    if {$nmc > 0} {
        set seeds {}; for {set s 1} {$s <= $nmc} {incr s} { lappend seeds $s }
        lappend md "" "Monte Carlo (mos_<process>_mismatch, one \`.option seed\` per sample; checks [dict get $o -mcchecks]):" "" "| | result |" "|---|---|"
        set mpts {}
        foreach p [dict get $o -mcpoints] {
            if {$p eq "worst"} { set p [grid::worst $res $pts $drivers] }
            if {$p ni $mpts} { lappend mpts $p }
        }
        foreach p $mpts {
            foreach drv $drivers {
                puts "# Monte Carlo $cell at $p, D by $drv: $nmc samples, checks [dict get $o -mcchecks]"
                set r [grid::run $cell $net ${tag}_mc $p $drv [dict get $o -mcchecks] $seeds $jobs]
                lassign [grid::mc_summary $r $p $drv $seeds] nf n sr sf why
                set line [format "%s %s: %d of %d failed; clock-to-Q rise mean %.3f sd %.4f (%.3f-%.3f) ns, fall mean %.3f sd %.4f (%.3f-%.3f) ns" \
                    $p $drv $nf $n {*}$sr {*}$sf]
                puts "| MC | $line |"
                lappend md "| MC | $line |"
                if {$nf} { puts "FAIL ${cell}_mc $p $drv: $nf failed: $why"; set bad 1 } else { puts "PASS ${cell}_mc $p $drv ($n samples)" }
            }
        }
    }
    if {[dict get $o -md] ne ""} {
        set f [dict get $o -md]
        set fh [open $f.tmp w]; puts $fh [join $md \n]; close $fh
        file rename -force $f.tmp $f
        puts "# wrote $f"
    }
    return $bad
}
if {[info exists ::argv0] && [file tail $::argv0] eq "grid.tcl"} { exit [grid_main $::argv] }
