# HATSEL characterization, combinational cells: the arc and leakage benches
# (users of the engine's deck head and pool, tcl/spice.tcl) and the task
# pool of the whole library run (flip-flop jobs from charseq*.tcl join it).
# Sourced by tcl/char.tcl.

namespace eval hatsel::char {
    # Deck head of a characterization bench: the cell's netlist NET ({text
    # ports origin}) at corner CINFO, pins on nodes n_<pin>.
    # OPTS: .option words besides reltol (a bench's own step control).
    proc deck_head {info cinfo net {opts {}}} {
        set cell [dict get $info name]
        lassign $net text ports origin
        set V [dict get $cinfo vdd]
        set pins [concat [dict get $info inputs] [dict get $info outputs] VDD VSS]
        return [::hatsel::spice::head -pvt $cinfo \
            -title [list "hatsel char $cell [dict get $cinfo model] [fmt $V] V [dict get $cinfo temp] C" "netlist: $origin"] \
            -options [concat reltol=1e-4 $opts] -netlist $text \
            -inst [::hatsel::spice::instance xdut $cell $ports $pins "$cell: netlist '$origin'"]][rst_hold $info $cinfo]
    }

    # Decks and logs of this process: build/char/<corner>/run-<pid>, so that
    # two runs at once (make lib beside make test) never share deck files.
    # Folders of processes no longer alive are removed when a new one is made.
    proc rundir {corner} {
        set base [file join [builddir] char $corner]
        set d [file join $base run-[pid]]
        if {![file isdirectory $d]} {
            foreach old [glob -nocomplain -directory $base -type d run-*] {
                set p [string range [file tail $old] 4 end]
                if {[string is integer -strict $p] && ![file exists /proc/$p]} { file delete -force $old }
            }
        }
        return [::hatsel::spice::rundir $d]
    }

    # The engine's pool (kept under this name for the report and tests).
    # A deck ngspice gave up on ("Timestep too small", seen on hs33_tcff21
    # at ss_3p00V_125C: at a CLK breakpoint after a long static window, on
    # D's source branch, for some step caps and not others) runs once more
    # with the charge tolerance chgtol at 1e-16 C instead of ngspice's
    # 1e-14 C, which is more than a whole 1 fF node holds at 3.3 V; the
    # circuit and the measurements stay the same. Each retry is listed in
    # ::hatsel::char::retried (charlib prints it).
    variable retried {}
    variable retry_opt chgtol=1e-16
    proc run_jobs {jobs n {donecmd ""} {startcmd ""}} {
        variable retried; variable retry_opt
        set logs [::hatsel::spice::run $jobs $n $donecmd $startcmd]
        set again {}; set idx {}
        foreach j $jobs log $logs i [lsearch -all $jobs *] {
            if {[string first "Timestep too small" $log] < 0} continue
            set j [expr {[dict exists $j dir] ? [list [dict get $j dir] [dict get $j deck]] : $j}]
            lassign $j dir deck
            set d [::hatsel::spice::slurp [file join $dir $deck]]
            if {![regsub -line {^(\.option .*num_threads=1.*)$} $d "\\1 $retry_opt" d]} continue
            set r r_$deck
            write_file [file join $dir $r] $d
            lappend again [list $dir $r]; lappend idx $i
            lappend retried "$deck ($retry_opt)"
        }
        if {[llength $again]} {
            foreach i $idx log [::hatsel::spice::run $again $n] { lset logs $i $log }
        }
        return $logs
    }

    # One arc over POINTS (list of {tag slew_ns load_pF}). WF scales the
    # settling window. Result lines: R tag values (see parse_arc).
    proc deck_arc {info cinfo net arc points wf} {
        use rguess settle_tau settle_add
        set V [dict get $cinfo vdd]
        set d [deck_head $info $cinfo $net [step_opts]]
        set in [dict get $arc in]
        set out n_[string tolower [dict get $arc out]]
        set st [dict get $arc state]
        foreach p [dict get $info inputs] {
            set n [string tolower $p]
            if {$p eq $in} {
                append d "vin n_$n 0 pulse(0 [fmt $V] 1n 1n 1n 1n 10n)\n"
            } else {
                set lv [expr {[dict exists $st $p] && [dict get $st $p] ? $V : 0}]
                append d "v_$n n_$n 0 [fmt $lv]\n"
            }
        }
        append d "cl $out 0 1f\n.control\nset noaskquit\nset numdgt=10\n"
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        set e1 [expr {$pos ? "rise" : "fall"}]
        set e2 [expr {$pos ? "fall" : "rise"}]
        set vh [fmt [expr {$V * 0.5}]]
        set v2 [fmt [expr {$V * 0.2}]]
        set v8 [fmt [expr {$V * 0.8}]]
        foreach pt $points {
            lassign $pt tag slew load
            set ds [dict get $info dscale]
            # times rounded to 1 fs so that pulse corners and windows agree
            set T [expr {round($slew / 0.6 * 1e6) * 1e-15}]
            set tau [expr {$rguess * 1e3 * $load / $ds * 1e-12}]
            set W [expr {round(($T + $settle_tau * $tau + $settle_add) * $wf * 1e15) * 1e-15}]
            set td 0.2e-9
            set s1 $td
            set s2 [expr {$td + $T + $W}]
            set e2t [expr {$s2 + $T + $W}]
            set tmax [tstep $tau $T]
            append d "alter @vin\[pulse\] = \[ 0 [fmt $V] [fmt $td] [fmt $T] [fmt $T] [fmt $W] [fmt [expr {4 * ($T + $W)}]] \]\n"
            append d "alter cl = [fmt [expr {$load * 1e-12}]]\n"
            append d "tran [fmt $tmax] [fmt [expr {$e2t * 1.01}]] 0 [fmt $tmax]\n"
            set k 0
            foreach {s e edge} [list $s1 $s2 $e1 $s2 $e2t $e2] {
                incr k
                foreach {nm lv} [list o50 $vh o20 $v2 o80 $v8] {
                    append d "meas tran ${nm}_$k when v($out)=$lv $edge=1 td=[fmt $s]\n"
                    append d "let ${nm}_$k = ${nm}_$k - [fmt $s]\n"
                }
                append d [meas_charge $k $s $e vin]
                append d "meas tran ve_$k find v($out) at=[fmt $e]\n"
                append d "meas tran vs_$k find v($out) at=[fmt $s]\n"
            }
            set vals {}
            foreach k {1 2} {
                foreach nm {o50 o20 o80 qdd qss qin ve vs} { lappend vals "\$&${nm}_$k" }
            }
            append d "echo R $tag [fmt $s1] [fmt $s2] [fmt $T] [fmt $W] [join $vals { }]\n"
            append d "destroy all\n"
        }
        return [::hatsel::spice::done $d]
    }

    # The load's share of an edge's supply energy (pJ) in window K of the
    # measurement R (vs_K, ve_K: the output at the window's start and end):
    # C V dV / 2 for the swing dV the window saw, which is C V^2 / 2 for a
    # full swing. A window counts as settled with the output within
    # settle_tol (1 %) of the rail; the supply charge then lacks that part
    # of C dV, and subtracting the full C V^2 / 2 took it off an internal
    # energy a tenth its size (hs33_nor3_1 rise_power at ss, 2.5 ns and
    # 0.15 pF: 10-17 % low, found by tests/test_power.tcl).
    proc load_energy {load V r k} {
        set dv [expr {abs([dict get $r ve_$k] - [dict get $r vs_$k])}]
        return [expr {0.5 * $load * $V * $dv}]
    }

    # Charges over the window S..E (s): qdd_K from VDD, qss_K into VSS and,
    # with SRC, qin_K from the input source SRC.
    proc meas_charge {k s e {src ""}} {
        set m ""
        foreach {q i} [list qdd vdd qss vss {*}[expr {$src eq "" ? "" : "qin $src"}]] {
            append m "meas tran ${q}_$k integ i($i) from=[fmt $s] to=[fmt $e]\n"
        }
        return $m
    }

    # Leakage: one op per input state. Lines: L k idd iss
    proc deck_static {info cinfo net} {
        set V [dict get $cinfo vdd]
        set d [deck_head $info $cinfo [plain $net]]
        foreach p [dict get $info inputs] { append d "v_[string tolower $p] n_[string tolower $p] 0 0\n" }
        append d ".control\nset noaskquit\n"
        set k 0
        foreach st [states [dict get $info inputs]] {
            dict for {p v} $st {
                append d "alter v_[string tolower $p] dc = [fmt [expr {$v ? $V : 0}]]\n"
            }
            append d "op\necho L $k \$&i(vdd) \$&i(vss)\ndestroy all\n"
            incr k
        }
        return [::hatsel::spice::done $d]
    }

    proc parse_static {log V what} {
        set out {}
        foreach l [::hatsel::spice::lines $log L $what] {
            lassign $l k idd iss
            # leakage power from VDD (nW)
            lappend out [expr {-[num $idd "$what idd"] * $V * 1e9}]
        }
        return $out
    }

    # Parse a deck log for R lines -> dict tag -> dict of measurements.
    proc parse_arc {log V what} {
        set res [dict create]
        foreach f [::hatsel::spice::lines $log R $what] {
            set tag [lindex $f 0]
            lassign [lrange $f 1 4] s1 s2 T W
            set r [dict create]
            set vals [lrange $f 5 end]
            set names {o50 o20 o80 qdd qss qin ve vs}
            set n [llength $names]
            foreach k {1 2} {
                foreach nm $names v [lrange $vals [expr {($k - 1) * $n}] [expr {$k * $n - 1}]] {
                    dict set r ${nm}_$k [expr {[string is double -strict $v] ? $v : ""}]
                }
            }
            foreach x {s1 s2 T W} { dict set r $x [set $x] }
            dict set res $tag $r
        }
        return $res
    }

    # Measurement of one point -> dict: delay/transition by output edge
    # (rise/fall), energies, input charge; and whether it settled.
    proc reduce_point {r V load pos} {
        use settle_tol
        set out [dict create]
        set ok 1
        foreach k {1 2} {
            # window k: input edge k (1 rise, 2 fall); output edge
            set oedge [expr {($k == 1) == $pos ? "rise" : "fall"}]
            # a crossing not found in the window: not settled (re-run longer)
            foreach nm {o50 o20 o80 qdd qss qin ve vs} {
                if {[dict get $r ${nm}_$k] eq ""} { return [dict create settled 0] }
            }
            set s [dict get $r s[expr {$k == 1 ? 1 : 2}]]
            set T [dict get $r T]
            # crossing times are relative to the window start s
            set tin [expr {$T / 2.0}]
            set delay [expr {([dict get $r o50_$k] - $tin) * 1e9}]
            set tran [expr {abs([dict get $r o80_$k] - [dict get $r o20_$k]) * 1e9}]
            # charges delivered by VDD / sunk into VSS over the window. Leakage
            # is not subtracted: pW x tens of ns is below 1e-7 pJ.
            set qdd [expr {-[dict get $r qdd_$k]}]
            set qss [dict get $r qss_$k]
            # internal energy (pJ): average supply charge, less the part the
            # tool counts as switching power (C V^2 / 2 per transition)
            set e [expr {$V * ($qdd + $qss) / 2.0 * 1e12 - [load_energy $load $V $r $k]}]
            set qin [expr {abs([dict get $r qin_$k]) * 1e12}]
            set target [expr {$oedge eq "rise" ? $V : 0.0}]
            if {abs([dict get $r ve_$k] - $target) > $settle_tol * $V} { set ok 0 }
            dict set out $oedge [dict create delay $delay tran $tran energy $e]
            dict set out cin_[expr {$k == 1 ? "rise" : "fall"}] [expr {$qin / $V}]
        }
        dict set out settled $ok
        return $out
    }

    # Characterize a list of {cell corner} tasks, all in one pool.
    # Returns dict "cell corner" -> result. Progress via PROGRESS proc
    # called with corner cell seconds (when a cell's jobs are all done). A
    # task whose results cannot be read or reduced gets an `error` (the
    # one-line message) and no tables; the other tasks go on.
    proc task_try {resv t script} {
        upvar 1 $resv results
        if {[dict exists $results $t error]} { return }
        if {[catch {uplevel 1 $script} err]} { dict set results $t error $err }
    }

    proc run_tasks {tasks args} {
        use slews loads
        set opts [dict merge [dict create -jobs [nproc] -netlist [netlist_source] -progress ""] $args]
        set njobs [dict get $opts -jobs]
        set results [dict create]
        # prepare
        set jobs {}
        set meta {}
        foreach t $tasks {
            lassign $t cell corner
            set info [cell_info $cell]
            set cinfo [corner $corner]
            if {[dict get $info kind] eq "unsupported"} {
                fail "$cell has signal pins but no function and no seq; not characterized here"
            }
            dict set results $t [dict create info $info corner $corner cinfo $cinfo]
            if {[dict get $info kind] eq "physical"} { continue }
            set net [netlist $cell [dict get $opts -netlist]]
            dict set results $t net $net
            set dir [rundir $corner]
            if {[dict get $info kind] eq "antenna"} {
                lappend jobs [antenna_job $dir $info $cinfo $net]
                lappend meta [list $t antenna ""]
                continue
            }
            if {[dict get $info kind] in {seq latch icg}} {
                # flop benches (the longest jobs) go to the front of the queue
                set sj {}
                set sm {}
                foreach j [seq_jobs $info $cinfo $net] {
                    lassign $j deck text m
                    write_file [file join $dir $deck] $text
                    lappend sj [dict create dir $dir deck $deck]
                    lappend sm [list $t seq $m]
                }
                set jobs [concat $sj $jobs]
                set meta [concat $sm $meta]
                # a latch's or clock gate's transparent arc: below
                if {[dict get $info kind] eq "seq"} { continue }
            }
            # arcs (long) first, then the short leakage run
            set ai 0
            foreach arc [dict get $info arcs] {
                set pts [grid_points [dict get $info dscale]]
                set deck ${cell}_arc$ai.sp
                write_file [file join $dir $deck] [deck_arc $info $cinfo $net $arc $pts 1.0]
                lappend jobs [dict create dir $dir deck $deck]
                lappend meta [list $t arc $ai]
                incr ai
            }
            if {[dict get $info kind] in {latch icg}} { continue } ;# leakage: seq misc bench
            set deck ${cell}_static.sp
            write_file [file join $dir $deck] [deck_static $info $cinfo $net]
            lappend jobs [dict create dir $dir deck $deck]
            lappend meta [list $t static ""]
        }
        # progress bookkeeping
        use prog
        array unset prog
        set i 0
        foreach m $meta {
            set t [lindex $m 0]
            lappend prog(jobs,$t) $i
            incr i
        }
        set prog(order) [lsort -unique [lmap m $meta {lindex $m 0}]]
        set prog(start) [::tcl::clock::milliseconds]
        set prog(cb) [dict get $opts -progress]
        set prog(meta) $meta
        set prog(done) 0
        foreach t [lmap m $meta {lindex $m 0}] { set prog(first,$t) "" }
        set logs [run_jobs $jobs $njobs ::hatsel::char::job_done ::hatsel::char::job_start]
        # collect
        set i 0
        foreach m $meta log $logs {
            lassign $m t what ai
            set info [dict get $results $t info]
            set V [dict get $results $t cinfo vdd]
            task_try results $t {
                if {$what eq "antenna"} {
                    dict set results $t antenna [antenna_parse $log $V "$t antenna"]
                } elseif {$what eq "static"} {
                    dict set results $t leak [parse_static $log $V "$t static"]
                } elseif {$what eq "seq"} {
                    set R [expr {[dict exists $results $t seqraw] ? [dict get $results $t seqraw] : [dict create]}]
                    dict set results $t seqraw [seq_collect $R $ai $log $V $t]
                } else {
                    dict set results $t arc,$ai [parse_arc $log $V "$t arc $ai"]
                }
            }
            incr i
        }
        # flops: reduce, re-running unsettled clock-to-Q points longer
        foreach t [dict keys $results] {
            if {[dict get $results $t info kind] ni {seq latch icg}} { continue }
            task_try results $t { dict set results $t seqred [seq_finish $t [dict get $results $t] $njobs] }
        }
        # reduce; points whose window was too short (output not settled or a
        # crossing missing) are re-run with a 4x, then 16x longer window
        set wf 1.0
        while 1 {
            set todo {}
            foreach t [dict keys $results] {
                set info [dict get $results $t info]
                if {[dict get $info kind] ni {logic latch icg}} { continue }
                set ai 0
                foreach arc [dict get $info arcs] {
                    task_try results $t {
                        set red [reduce_arc $results $t $ai $arc]
                        dict set results $t red,$ai $red
                        if {[llength [dict get $red unsettled]]} {
                            lappend todo [list $t $ai [dict get $red unsettled]]
                        }
                    }
                    incr ai
                }
            }
            if {![llength $todo]} { break }
            if {$wf > 10} {
                foreach x $todo { dict set results [lindex $x 0] error "hatsel: output does not settle: [format {%s arc %s points %s} {*}$x]" }
                break
            }
            set wf [expr {$wf * 4}]
            set jobs {}
            foreach x $todo {
                lassign $x t ai tags
                set info [dict get $results $t info]
                set pts {}
                foreach pt [grid_points [dict get $info dscale]] {
                    if {[lindex $pt 0] in $tags} { lappend pts $pt }
                }
                set dir [rundir [dict get $results $t corner]]
                set deck [lindex $t 0]_arc${ai}_w[expr {int($wf)}].sp
                write_file [file join $dir $deck] [deck_arc $info [dict get $results $t cinfo] \
                    [dict get $results $t net] [lindex [dict get $info arcs] $ai] $pts $wf]
                lappend jobs [dict create dir $dir deck $deck]
            }
            foreach x $todo log [run_jobs $jobs $njobs] {
                lassign $x t ai
                set V [dict get $results $t cinfo vdd]
                task_try results $t {
                    dict set results $t arc,$ai [dict merge [dict get $results $t arc,$ai] [parse_arc $log $V "$t arc $ai"]]
                }
            }
        }
        return $results
    }

    proc job_start {idx} {
        use prog
        set t [lindex $prog(meta) $idx 0]
        if {$prog(first,$t) eq ""} { set prog(first,$t) [::tcl::clock::milliseconds] }
    }

    proc job_done {idx} {
        use prog
        set t [lindex $prog(meta) $idx 0]
        set l $prog(jobs,$t)
        set k [lsearch $l $idx]
        set prog(jobs,$t) [lreplace $l $k $k]
        if {[llength $prog(jobs,$t)] == 0 && $prog(cb) ne ""} {
            {*}$prog(cb) $t [expr {([::tcl::clock::milliseconds] - $prog(first,$t)) / 1000.0}]
        }
    }

    proc grid_points {ds} {
        use slews loads
        set pts {}
        set i 0
        foreach s $slews {
            set j 0
            foreach l $loads {
                lappend pts [list ${i}_$j $s [expr {$l * $ds}]]
                incr j
            }
            incr i
        }
        return $pts
    }


    # -> dict with tables and settled flag
    proc reduce_arc {results t ai arc} {
        set raw [dict get $results $t arc,$ai]
        set V [dict get $results $t cinfo vdd]
        set info [dict get $results $t info]
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        set out [dict create unsettled {}]
        foreach pt [grid_points [dict get $info dscale]] {
            lassign $pt tag s l
            if {![dict exists $raw $tag]} { fail "$t arc $ai: no result at point $tag" }
            set p [reduce_point [dict get $raw $tag] $V $l $pos]
            if {![dict get $p settled]} { dict lappend out unsettled $tag }
            dict set out pt,$tag $p
        }
        return $out
    }
}
