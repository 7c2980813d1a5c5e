# HATSEL characterization: SPICE benches (ngspice -b, run in parallel) and a
# Liberty (NLDM) writer. Sourceable by plain tclsh and inside Magic; it draws
# nothing. User command (also at the Magic prompt):
#     hatsel::char <cell> ?-corner typ|slow|fast|tt|ss|ff? ?-jobs N? ?-netlist auto|ext|cdl|DIR?
# writes build/char/<corner>/<cell>.lib (a library holding one cell).
# tcl/charlib.tcl builds lib/hs33_<corner>.lib for all cells.

if {![info exists ::hatsel::registry]} {
    source [file join [file dirname [file normalize [info script]]] hatsel.tcl]
}

# flip-flop benches and Liberty groups (same namespace)
source [file join [file dirname [file normalize [info script]]] charseq.tcl]

namespace eval hatsel::char {
    # ---- corners --------------------------------------------------------
    # short name -> model section, supply (V), temperature (C), long name
    variable corners [dict create \
        tt [dict create model mos_tt vdd 3.30 temp 25  long typ] \
        ss [dict create model mos_ss vdd 3.00 temp 125 long slow] \
        ff [dict create model mos_ff vdd 3.60 temp -40 long fast]]
    variable alias [dict create typ tt slow ss fast ff tt tt ss ss ff ff]

    # ---- table indices --------------------------------------------------
    # input slew (ns, 20-80 %), and load (pF) per unit of drive strength:
    # a cell of drive N is loaded with N times these values.
    variable slews {0.02 0.06 0.15 0.3 0.6 1.2 2.5}
    variable loads {0.001 0.004 0.01 0.02 0.04 0.08 0.15}
    # the table point at which input capacitance is taken (slew, load index)
    variable cap_point {1 2}
    # guess of the output resistance of a drive-1 cell (kohm), only to size
    # the settling window; a window found too short is re-run longer
    variable rguess 20.0
    # settled means within this fraction of the supply at the window end
    variable settle_tol 0.01
    # settling window after each input edge: ramp + settle_tau x (guessed)
    # load time constant + settle_add (s)
    variable settle_tau 6.0
    variable settle_add 0.1e-9
    # transient step cap: max(load time constant, ramp / tdiv) / div, clamped.
    # (checked on hs33_inv_1 ss against a 10x finer step: delays and slews
    # within 1 %, internal power within 5 %)
    variable tstep_div 25.0
    variable tstep_min 1e-12
    variable tstep_max 200e-12
    variable tstep_tdiv 4.0

    variable prefix hs33

    proc fail {msg} { return -code error -errorcode HATSEL "hatsel: $msg" }
    # (Magic hides the clock command: ::tcl::clock::milliseconds is used)

    proc corner_list_text {} {
        return "typ (tt), slow (ss), fast (ff)"
    }

    # typ/slow/fast/tt/ss/ff -> tt/ss/ff, or the one-line error
    proc corner_name {c} {
        variable alias
        if {![dict exists $alias $c]} {
            fail "unknown corner '$c'; corners are: [corner_list_text]"
        }
        return [dict get $alias $c]
    }

    proc corner {c} {
        variable corners
        return [dict get $corners [corner_name $c]]
    }

    proc repo {} { return $::hatsel::root }
    proc builddir {} { return [::hatsel::builddir] }

    proc nproc {} {
        if {![catch {exec nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
        return 1
    }

    # ---- Boolean functions (Liberty syntax) -----------------------------
    # Tokens: identifiers, 0 1, ! ' & * | + ^ ( ), spaces (implicit AND is
    # not supported). Returns a Tcl expr with %NAME% placeholders.
    proc fn_compile {fexpr} {
        set out ""
        set vars {}
        set s $fexpr
        set prev ""
        while {$s ne ""} {
            if {[regexp {^\s+(.*)$} $s -> s]} { continue }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]]*)(.*)$} $s -> id s]} {
                if {$prev eq "v"} { fail "function '$fexpr': implicit AND not supported" }
                append out " \$v($id) "
                if {$id ni $vars} { lappend vars $id }
                set prev v; continue
            }
            set ch [string index $s 0]
            set s [string range $s 1 end]
            switch -- $ch {
                0 - 1 { append out " $ch "; set prev v }
                ! { append out " !" ; set prev o }
                & - * { append out " && "; set prev o }
                | - + { append out " || "; set prev o }
                ^ { append out " ^ "; set prev o }
                ( { append out " ( "; set prev o }
                ) { append out " ) "; set prev v }
                default { fail "function '$fexpr': cannot read '$ch'" }
            }
        }
        return [list $out $vars]
    }

    # Evaluate compiled function with VALS (dict name -> 0/1).
    proc fn_eval {compiled vals} {
        lassign $compiled e vars
        foreach n $vars {
            if {![dict exists $vals $n]} { fail "function uses unknown pin '$n'" }
            set v($n) [dict get $vals $n]
        }
        return [expr "(${e}) ? 1 : 0"]
    }

    # All 0/1 assignments of NAMES, first = all zero, as dicts.
    proc states {names} {
        set out {}
        set n [llength $names]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set d [dict create]
            set i 0
            foreach nm $names {
                dict set d $nm [expr {($k >> ($n - 1 - $i)) & 1}]
                incr i
            }
            lappend out $d
        }
        return $out
    }

    proc when_of {state} {
        set t {}
        dict for {n v} $state { lappend t [expr {$v ? $n : "!$n"}] }
        return [join $t &]
    }

    # ---- cells ----------------------------------------------------------
    proc cell_area {cell} {
        set mag [file join [::hatsel::magdir] $cell.mag]
        if {![file readable $mag]} { fail "no layout '$mag' for $cell: build the cells first" }
        set f [open $mag]; set t [read $f]; close $f
        if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x0 y0 x1 y1]} {
            fail "no FIXED_BBOX in '$mag'"
        }
        # one Magic internal unit = 0.005 um
        return [expr {($x1 - $x0) * 0.005 * ($y1 - $y0) * 0.005}]
    }

    # Cell description: name func drive area kind inputs outputs functions arcs
    # kind: logic (timing arcs), const (tie: outputs constant), physical
    # (tap, fill), seq (positive-edge D flip-flop: a non-empty seq {clocked_on
    # CLK next_state D q Q}; benches in charseq.tcl), unsupported (signal
    # pins without a function).
    proc cell_info {cell} {
        lassign [::hatsel::parse_name $cell] func drive
        set e [dict get $::hatsel::registry $func]
        set pins [dict get $e pins]
        set fl [dict get $e function]
        set outs {}
        set fns [dict create]
        foreach {o x} $fl { lappend outs $o; dict set fns $o $x }
        set ins {}
        foreach p $pins { if {$p ni {VDD VSS} && $p ni $outs} { lappend ins $p } }
        set kind physical
        set arcs {}
        if {[llength $outs]} {
            set kind const
            foreach o $outs {
                set c [fn_compile [dict get $fns $o]]
                foreach v [lindex $c 1] {
                    if {$v ni $ins} { fail "cell $cell: function of $o uses '$v', not an input pin" }
                }
                foreach a [derive_arcs $o $c $ins] { lappend arcs $a }
            }
            if {[llength $arcs]} { set kind logic }
        }
        set seq {}
        if {[dict exists $e seq] && [dict get $e seq] ne ""} {
            # flip-flop: Q is the state IQ; D and CLK inputs
            set seq [dict get $e seq]
            foreach k {clocked_on next_state q} {
                if {![dict exists $seq $k]} { fail "cell $cell: seq lacks '$k'" }
            }
            set q [dict get $seq q]
            set outs [list $q]
            dict set fns $q IQ
            set ins {}
            foreach p $pins { if {$p ni {VDD VSS} && $p ne $q} { lappend ins $p } }
            foreach k {clocked_on next_state} {
                if {[dict get $seq $k] ni $ins} { fail "cell $cell: seq $k '[dict get $seq $k]' is not an input pin" }
            }
            if {[llength $ins] != 2} { fail "cell $cell: a D flip-flop has two inputs, not '$ins'" }
            set kind seq
        } elseif {![llength $outs] && [llength $ins]} {
            # signal pins without a function: nothing these benches describe
            set kind unsupported
        }
        set dn [expr {[string is double -strict $drive] ? $drive : 1}]
        return [dict create name $cell func $func drive $drive dscale $dn area [cell_area $cell] \
            kind $kind pins $pins inputs $ins outputs $outs functions $fns arcs $arcs seq $seq]
    }

    # Timing arcs of output OUT (compiled function C) over inputs INS.
    # Each arc: out in sense state when. A unate arc is characterized in the
    # first sensitizing state (side inputs) and written without a when; a
    # non-unate arc gives one timing group per sensitizing state, each with
    # its own sense and a when/sdf_cond.
    proc derive_arcs {out c ins} {
        set used [lindex $c 1]
        set arcs {}
        foreach in $ins {
            if {$in ni $used} { continue }
            set side {}
            foreach p $ins { if {$p ne $in} { lappend side $p } }
            set found {}
            foreach st [states $side] {
                set v0 [fn_eval $c [dict merge $st [dict create $in 0]]]
                set v1 [fn_eval $c [dict merge $st [dict create $in 1]]]
                if {$v0 == $v1} { continue }
                lappend found [list [expr {$v1 ? "positive_unate" : "negative_unate"}] $st]
            }
            if {![llength $found]} { continue }
            set senses [lsort -unique [lmap f $found {lindex $f 0}]]
            if {[llength $senses] == 1} {
                lassign [lindex $found 0] sense st
                lappend arcs [dict create out $out in $in sense $sense state $st when ""]
            } else {
                foreach f $found {
                    lassign $f sense st
                    lappend arcs [dict create out $out in $in sense $sense state $st when [when_of $st]]
                }
            }
        }
        return $arcs
    }

    # ---- netlists -------------------------------------------------------
    # SOURCE: auto (build/ext, else CDL with a warning; refused if $CI is
    # set), ext, cdl, or a folder holding <cell>.spice.
    proc netlist_source {} {
        if {[info exists ::env(HATSEL_CHAR_NETLIST)] && $::env(HATSEL_CHAR_NETLIST) ne ""} {
            return $::env(HATSEL_CHAR_NETLIST)
        }
        return auto
    }

    # Returns {text ports origin} for CELL.
    proc netlist {cell source} {
        set ext [file join [builddir] ext $cell.spice]
        set cdl [file join [repo] cdl $cell.cdl]
        switch -- $source {
            auto {
                if {[file readable $ext]} { return [read_spice $cell $ext] }
                if {[info exists ::env(CI)] && $::env(CI) ne ""} {
                    fail "no extracted netlist '$ext' (CI: CDL fallback refused; run make extract)"
                }
                if {![file readable $cdl]} { fail "no netlist for $cell: neither '$ext' nor '$cdl'" }
                warn "WARNING: $cell: no extracted netlist $ext; using the hand-written CDL $cdl (no parasitics). Not for release."
                return [read_cdl $cell $cdl]
            }
            ext {
                if {![file readable $ext]} { fail "no extracted netlist '$ext': run make extract" }
                return [read_spice $cell $ext]
            }
            cdl {
                if {[info exists ::env(CI)] && $::env(CI) ne ""} { fail "CDL netlists refused under CI (no parasitics); use build/ext" }
                if {![file readable $cdl]} { fail "no CDL netlist '$cdl'" }
                warn "WARNING: $cell: characterizing the hand-written CDL $cdl (no parasitics). Not for release."
                return [read_cdl $cell $cdl]
            }
            default {
                set f [file join $source $cell.spice]
                if {![file readable $f]} { fail "no netlist '$f'" }
                return [read_spice $cell $f]
            }
        }
    }

    variable warned {}
    proc warn {msg} {
        variable warned
        if {$msg in $warned} { return }
        lappend warned $msg
        puts stderr "hatsel: $msg"
    }

    proc joined_lines {text} {
        set out {}
        foreach l [split $text \n] {
            set l [string trimright $l "\r"]
            if {[string match +* $l] && [llength $out]} {
                lset out end "[lindex $out end] [string range $l 1 end]"
            } else { lappend out $l }
        }
        return $out
    }

    proc subckt_ports {cell lines origin} {
        foreach l $lines {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> n rest] && $n eq $cell} {
                set ports {}
                foreach t $rest { if {[string first = $t] < 0} { lappend ports $t } }
                return $ports
            }
        }
        fail "no '.subckt $cell' in '$origin'"
    }

    proc read_spice {cell file} {
        set f [open $file]; set t [read $f]; close $f
        set lines [joined_lines $t]
        set keep {}
        foreach l $lines { if {![regexp -nocase {^\s*\.end\s*$} $l]} { lappend keep $l } }
        return [list [join [canonical $keep] \n] [subckt_ports $cell $lines $file] $file]
    }

    # Element lines inside each .subckt sorted by their text after the
    # instance name and renamed in that order: the extractor may list the
    # same devices and caps in a different order from run to run, which
    # changes the float summation order and the last digits of the tables.
    proc canonical {lines} {
        set out {}
        set body {}
        set in 0
        foreach l $lines {
            if {[regexp -nocase {^\s*\.subckt\s} $l]} {
                lappend out $l; set in 1; set body {}; continue
            }
            if {$in && [regexp -nocase {^\s*\.ends} $l]} {
                set n [dict create]
                foreach e [lsort -index 1 [lmap b $body {list [string toupper [string index $b 0]] [lrange $b 1 end]}]] {
                    lassign $e ty rest
                    dict incr n $ty
                    lappend out "$ty[expr {[dict get $n $ty] - 1}]_c [join $rest { }]"
                }
                lappend out $l; set in 0; continue
            }
            if {$in && [regexp {^\s*[A-Za-z]} $l] && ![regexp {^\s*\.} $l]} {
                lappend body [string trim $l]
            } else { lappend out $l }
        }
        return $out
    }

    # Kit-form CDL: M lines become X calls of the kit's MOS subcircuits.
    proc read_cdl {cell file} {
        set f [open $file]; set t [read $f]; close $f
        set lines [joined_lines $t]
        set out {}
        foreach l $lines {
            if {[regexp {^\s*[Mm](\S*)\s+(.*)$} $l -> n rest]} {
                lappend out "XM$n $rest"
            } elseif {[regexp -nocase {^\s*\.end\s*$} $l]} {
            } else { lappend out $l }
        }
        return [list [join $out \n] [subckt_ports $cell $lines $file] $file]
    }

    # ---- benches --------------------------------------------------------
    proc fmt {x} { return [format %.10g $x] }

    proc deck_head {info cinfo net} {
        set cell [dict get $info name]
        lassign $net text ports origin
        set V [dict get $cinfo vdd]
        set h "* hatsel char [dict get $info name] [dict get $cinfo model] [fmt $V] V [dict get $cinfo temp] C\n"
        append h "* netlist: $origin\n"
        append h ".lib cornerMOShv.lib [dict get $cinfo model]\n"
        append h ".temp [dict get $cinfo temp]\n"
        append h ".option reltol=1e-4 num_threads=1\n"
        append h "$text\n"
        append h "vdd vdd 0 [fmt $V]\nvss vss 0 0\n"
        set conn {}
        foreach p $ports {
            if {$p eq "VDD"} { lappend conn vdd } elseif {$p eq "VSS"} { lappend conn vss } elseif {
                $p in [dict get $info inputs] || $p in [dict get $info outputs]} {
                lappend conn n_[string tolower $p]
            } else { fail "$cell: netlist '$origin' has port '$p', not a pin of the cell" }
        }
        foreach p [concat [dict get $info inputs] [dict get $info outputs] VDD VSS] {
            if {$p ni $ports} { fail "$cell: netlist '$origin' lacks port '$p'" }
        }
        append h "xdut $conn $cell\n"
        return $h
    }

    # One arc over POINTS (list of {tag slew_ns load_pF}). WF scales the
    # settling window. Result lines: R tag values (see parse_arc).
    proc deck_arc {info cinfo net arc points wf} {
        variable rguess
        variable tstep_div
        variable tstep_min
        variable tstep_max
        variable tstep_tdiv
        variable settle_tau
        variable settle_add
        set V [dict get $cinfo vdd]
        set d [deck_head $info $cinfo $net]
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
            set tmax [expr {max($tau, $T / $tstep_tdiv) / $tstep_div}]
            set tmax [expr {max($tstep_min, min($tstep_max, $tmax))}]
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
                append d "meas tran qdd_$k integ i(vdd) from=[fmt $s] to=[fmt $e]\n"
                append d "meas tran qss_$k integ i(vss) from=[fmt $s] to=[fmt $e]\n"
                append d "meas tran qin_$k integ i(vin) from=[fmt $s] to=[fmt $e]\n"
                append d "meas tran ve_$k find v($out) at=[fmt $e]\n"
            }
            set vals {}
            foreach k {1 2} {
                foreach nm {o50 o20 o80 qdd qss qin ve} { lappend vals "\$&${nm}_$k" }
            }
            append d "echo R $tag [fmt $s1] [fmt $s2] [fmt $T] [fmt $W] [join $vals { }]\n"
            append d "destroy all\n"
        }
        append d "echo DONE\n.endc\n.end\n"
        return $d
    }

    # Leakage: one op per input state. Lines: L k idd iss
    proc deck_static {info cinfo net} {
        set V [dict get $cinfo vdd]
        set d [deck_head $info $cinfo $net]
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
        append d "echo DONE\n.endc\n.end\n"
        return $d
    }

    # ---- running ngspice ------------------------------------------------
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
        file mkdir $d
        set si [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file readable $si]} { fail "no '$si'" }
        file copy -force $si [file join $d .spiceinit]
        return $d
    }

    # JOBS: list of dicts with dir deck (file name) ; runs up to N at once.
    # Returns list of log texts in the same order. DONECMD, if given, is
    # called with the job index when each job ends.
    proc run_jobs {jobs n {donecmd ""} {startcmd ""}} {
        variable run
        array unset run
        set run(left) [llength $jobs]
        set run(active) 0
        set run(err) ""
        set saved {}
        foreach {k v} {OMP_NUM_THREADS 1 PDK ihp-sg13g2} {
            lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
            set ::env($k) $v
        }
        set next 0
        set total [llength $jobs]
        set logs [lrepeat $total ""]
        try {
            while {$run(left) > 0} {
                while {$run(active) < $n && $next < $total} {
                    set j [lindex $jobs $next]
                    set dir [dict get $j dir]
                    set deck [dict get $j deck]
                    set cmd [list /bin/sh -c "cd '$dir' && exec ngspice -b '$deck' > '$deck.log' 2>&1"]
                    set ch [open |$cmd r]
                    fconfigure $ch -blocking 0
                    fileevent $ch readable [list ::hatsel::char::job_ev $ch $next $donecmd]
                    if {$startcmd ne ""} { {*}$startcmd $next }
                    incr run(active)
                    incr next
                }
                vwait ::hatsel::char::run(tick)
            }
        } finally {
            foreach {k v} $saved {
                if {[lindex $v 0]} { set ::env($k) [lindex $v 1] } else { unset -nocomplain ::env($k) }
            }
        }
        set i 0
        foreach j $jobs {
            set lf [file join [dict get $j dir] [dict get $j deck].log]
            set f [open $lf]; lset logs $i [read $f]; close $f
            incr i
        }
        return $logs
    }

    proc job_ev {ch idx donecmd} {
        variable run
        read $ch
        if {![eof $ch]} { return }
        fconfigure $ch -blocking 1
        catch {close $ch}
        incr run(active) -1
        incr run(left) -1
        # a failing progress callback (e.g. stdout closed) must not stall the pool
        if {$donecmd ne ""} { catch { {*}$donecmd $idx } }
        set run(tick) 1
    }

    proc num {x what} {
        if {![string is double -strict $x]} { fail "simulation gave no value for $what ('$x')" }
        return $x
    }

    # Parse a deck log for R lines -> dict tag -> dict of measurements.
    proc parse_arc {log V what} {
        if {[string first DONE $log] < 0} {
            fail "ngspice failed for $what:\n[string range $log end-2000 end]"
        }
        set res [dict create]
        foreach l [split $log \n] {
            if {![string match "R *" $l]} { continue }
            set f [lrange $l 1 end]
            set tag [lindex $f 0]
            lassign [lrange $f 1 4] s1 s2 T W
            set r [dict create]
            set vals [lrange $f 5 end]
            set names {o50 o20 o80 qdd qss qin ve}
            foreach k {1 2} {
                foreach nm $names v [lrange $vals [expr {($k - 1) * 7}] [expr {$k * 7 - 1}]] {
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
        variable settle_tol
        set out [dict create]
        set ok 1
        foreach k {1 2} {
            # window k: input edge k (1 rise, 2 fall); output edge
            set oedge [expr {($k == 1) == $pos ? "rise" : "fall"}]
            # a crossing not found in the window: not settled (re-run longer)
            foreach nm {o50 o20 o80 qdd qss qin ve} {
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
            set e [expr {$V * ($qdd + $qss) / 2.0 * 1e12 - 0.5 * $load * $V * $V}]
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
    # called with corner cell seconds (when a cell's jobs are all done).
    proc run_tasks {tasks args} {
        variable slews
        variable loads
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
            if {[dict get $info kind] eq "seq"} {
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
                continue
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
            set deck ${cell}_static.sp
            write_file [file join $dir $deck] [deck_static $info $cinfo $net]
            lappend jobs [dict create dir $dir deck $deck]
            lappend meta [list $t static ""]
        }
        # progress bookkeeping
        variable prog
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
            if {$what eq "static"} {
                dict set results $t leak [parse_static $log $V "$t static"]
            } elseif {$what eq "seq"} {
                set R [expr {[dict exists $results $t seqraw] ? [dict get $results $t seqraw] : [dict create]}]
                dict set results $t seqraw [seq_collect $R $ai $log $V $t]
            } else {
                set arc [lindex [dict get $info arcs] $ai]
                dict set results $t arc,$ai [parse_arc $log $V "$t arc $ai"]
            }
            incr i
        }
        # flops: reduce, re-running unsettled clock-to-Q points longer
        foreach t [dict keys $results] {
            if {[dict get $results $t info kind] ne "seq"} { continue }
            dict set results $t seqred [seq_finish $t [dict get $results $t] $njobs]
        }
        # reduce; points whose window was too short (output not settled or a
        # crossing missing) are re-run with a 4x, then 16x longer window
        set wf 1.0
        while 1 {
            set todo {}
            foreach t [dict keys $results] {
                set info [dict get $results $t info]
                if {[dict get $info kind] ne "logic"} { continue }
                set ai 0
                foreach arc [dict get $info arcs] {
                    set red [reduce_arc $results $t $ai $arc]
                    dict set results $t red,$ai $red
                    if {[llength [dict get $red unsettled]]} {
                        lappend todo [list $t $ai [dict get $red unsettled]]
                    }
                    incr ai
                }
            }
            if {![llength $todo]} { break }
            if {$wf > 10} {
                fail "output does not settle: [join [lmap x $todo {format {%s arc %s points %s} {*}$x}] {; }]"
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
                dict set results $t arc,$ai [dict merge [dict get $results $t arc,$ai] \
                    [parse_arc $log $V "$t arc $ai"]]
            }
        }
        return $results
    }

    proc job_start {idx} {
        variable prog
        set t [lindex $prog(meta) $idx 0]
        if {$prog(first,$t) eq ""} { set prog(first,$t) [::tcl::clock::milliseconds] }
    }

    proc job_done {idx} {
        variable prog
        set t [lindex $prog(meta) $idx 0]
        set l $prog(jobs,$t)
        set k [lsearch $l $idx]
        set prog(jobs,$t) [lreplace $l $k $k]
        if {[llength $prog(jobs,$t)] == 0 && $prog(cb) ne ""} {
            {*}$prog(cb) $t [expr {([::tcl::clock::milliseconds] - $prog(first,$t)) / 1000.0}]
        }
    }

    proc grid_points {ds} {
        variable slews
        variable loads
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

    proc parse_static {log V what} {
        if {[string first DONE $log] < 0} {
            fail "ngspice failed for $what:\n[string range $log end-2000 end]"
        }
        set out {}
        foreach l [split $log \n] {
            if {[string match "L *" $l]} {
                lassign $l - k idd iss
                # leakage power from VDD (nW)
                lappend out [expr {-[num $idd "$what idd"] * $V * 1e9}]
            }
        }
        return $out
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

    proc write_file {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }

    # ---- one point (for tests) -----------------------------------------
    # Simulates CELL's arc AI at one slew (ns) / load (pF); returns the
    # reduced dict (rise/fall delay, tran, energy).
    proc simulate_point {cell corner ai slew load args} {
        set opts [dict merge [dict create -netlist [netlist_source]] $args]
        set corner [corner_name $corner]
        set info [cell_info $cell]
        set cinfo [corner $corner]
        set arc [lindex [dict get $info arcs] $ai]
        set net [netlist $cell [dict get $opts -netlist]]
        set dir [rundir $corner]
        set pos [expr {[dict get $arc sense] eq "positive_unate"}]
        foreach wf {1.0 4.0 16.0} {
            set deck ${cell}_point.sp
            write_file [file join $dir $deck] [deck_arc $info $cinfo $net $arc [list [list p $slew $load]] $wf]
            set log [lindex [run_jobs [list [dict create dir $dir deck $deck]] 1] 0]
            set raw [parse_arc $log [dict get $cinfo vdd] "$cell point"]
            set p [reduce_point [dict get $raw p] [dict get $cinfo vdd] $load $pos]
            if {[dict get $p settled]} { return $p }
        }
        fail "$cell: output does not settle at slew $slew ns, load $load pF"
    }

    # ---- Liberty --------------------------------------------------------
    proc f5 {x} {
        set s [format %.5f $x]
        if {$s eq "-0.00000"} { set s 0.00000 }
        return $s
    }
    proc f6 {x} {
        set s [format %.6f $x]
        if {$s eq "-0.000000"} { set s 0.000000 }
        return $s
    }
    proc fleak {x} {
        set s [format %.8f $x]
        if {$s eq "-0.00000000"} { set s 0.00000000 }
        return $s
    }
    proc qlist {l fmtp} { return "\"[join [lmap x $l {$fmtp $x}] {, }]\"" }

    proc corner_text {c} {
        set ci [corner $c]
        return "[dict get $ci model] [format %.2f [dict get $ci vdd]] V [dict get $ci temp] C"
    }

    proc lib_header {libname corner {netkind ""}} {
        variable slews
        variable loads
        set ci [corner $corner]
        set V [format %.2f [dict get $ci vdd]]
        set T [dict get $ci temp]
        set s "library ($libname) \{\n"
        append s "  comment : \"HATSEL 3.3 V cells, IHP SG13G2 thick oxide; corner $corner ([dict get $ci long]): [corner_text $corner]$netkind\";\n"
        append s "  delay_model : table_lookup;\n"
        append s "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  current_unit : \"1mA\";\n"
        append s "  pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1nW\";\n"
        append s "  capacitive_load_unit (1,pf);\n"
        foreach e {rise fall} {
            append s "  input_threshold_pct_$e : 50;\n  output_threshold_pct_$e : 50;\n"
            append s "  slew_lower_threshold_pct_$e : 20;\n  slew_upper_threshold_pct_$e : 80;\n"
        }
        append s "  slew_derate_from_library : 1.0;\n"
        append s "  nom_process : 1;\n  nom_voltage : $V;\n  nom_temperature : $T;\n"
        append s "  operating_conditions ($corner) \{\n    process : 1;\n    voltage : $V;\n    temperature : $T;\n  \}\n"
        append s "  default_operating_conditions : $corner;\n"
        append s "  voltage_map (VDD, $V);\n  voltage_map (VSS, 0.00);\n"
        append s "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n"
        append s "  default_input_pin_cap : 0.003;\n  default_output_pin_cap : 0;\n  default_inout_pin_cap : 0.003;\n"
        append s "  default_max_transition : [f5 [lindex $slews end]];\n"
        set n [llength $slews]x[llength $loads]
        append s "  lu_table_template (delay_$n) \{\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
        append s "    index_1 ([qlist $slews f5]);\n    index_2 ([qlist $loads f6]);\n  \}\n"
        append s "  power_lut_template (power_$n) \{\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
        append s "    index_1 ([qlist $slews f5]);\n    index_2 ([qlist $loads f6]);\n  \}\n"
        append s [seq_templates]
        return $s
    }

    proc table {kind tmpl name red ds field edge ind fmtp} {
        variable slews
        variable loads
        set ls [lmap l $loads {expr {$l * $ds}}]
        set s "$ind$name ($tmpl) \{\n"
        append s "$ind  index_1 ([qlist $slews f5]);\n$ind  index_2 ([qlist $ls f6]);\n"
        append s "$ind  values ( \\\n"
        set rows {}
        set i 0
        foreach sl $slews {
            set row {}
            set j 0
            foreach l $ls {
                lappend row [dict get $red pt,${i}_$j $edge $field]
                incr j
            }
            lappend rows "$ind    [qlist $row $fmtp]"
            incr i
        }
        append s "[join $rows ", \\\n"] \\\n$ind  );\n$ind\}\n"
        return $s
    }

    proc cell_text {res} {
        variable slews
        variable loads
        variable cap_point
        set info [dict get $res info]
        set cell [dict get $info name]
        set kind [dict get $info kind]
        set ds [dict get $info dscale]
        if {$kind eq "seq"} { return [seq_cell_text $res] }
        set n [llength $slews]x[llength $loads]
        set s "  cell ($cell) \{\n"
        append s "    area : [f6 [dict get $info area]];\n"
        if {$kind eq "physical"} {
            append s "    dont_touch : true;\n    dont_use : true;\n"
            if {[dict get $info func] eq "fill"} { append s "    is_filler_cell : true;\n" }
            if {[dict get $info func] eq "tap"} { append s "    is_tap_cell : true;\n" }
        } else {
            set leak [dict get $res leak]
            set sum 0.0
            foreach x $leak { set sum [expr {$sum + $x}] }
            append s "    cell_leakage_power : [fleak [expr {$sum / [llength $leak]}]];\n"
            set ins [dict get $info inputs]
            if {[llength $ins]} {
                foreach st [states $ins] x $leak {
                    append s "    leakage_power () \{\n      when : \"[when_of $st]\";\n      value : [fleak $x];\n    \}\n"
                }
            }
        }
        foreach pg {VDD VSS} type {primary_power primary_ground} {
            append s "    pg_pin ($pg) \{\n      voltage_name : $pg;\n      pg_type : $type;\n    \}\n"
        }
        if {$kind eq "physical"} { return "$s  \}\n" }
        set arcs [dict get $info arcs]
        # input pins
        foreach p [dict get $info inputs] {
            append s "    pin ($p) \{\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
            set ai [lsearch -exact [lmap a $arcs {dict get $a in}] $p]
            if {$ai >= 0} {
                set pt [dict get $res red,$ai pt,[join $cap_point _]]
                set cr [dict get $pt cin_rise]
                set cf [dict get $pt cin_fall]
                append s "      capacitance : [f6 [expr {($cr + $cf) / 2.0}]];\n"
                append s "      rise_capacitance : [f6 $cr];\n      fall_capacitance : [f6 $cf];\n"
            }
            append s "      max_transition : [f5 [lindex $slews end]];\n    \}\n"
        }
        foreach o [dict get $info outputs] {
            append s "    pin ($o) \{\n      direction : output;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n"
            append s "      function : \"[dict get $info functions $o]\";\n"
            if {$kind eq "logic"} {
                append s "      max_capacitance : [f6 [expr {[lindex $loads end] * $ds}]];\n"
            }
            set ai 0
            foreach a $arcs {
                if {[dict get $a out] ne $o} { incr ai; continue }
                set red [dict get $res red,$ai]
                set w [dict get $a when]
                append s "      timing () \{\n        related_pin : \"[dict get $a in]\";\n"
                append s "        timing_sense : [dict get $a sense];\n        timing_type : combinational;\n"
                if {$w ne ""} { append s "        when : \"$w\";\n        sdf_cond : \"$w\";\n" }
                foreach {nm edge field} {cell_rise rise delay rise_transition rise tran cell_fall fall delay fall_transition fall tran} {
                    append s [table delay delay_$n $nm $red $ds $field $edge "        " f5]
                }
                append s "      \}\n"
                append s "      internal_power () \{\n        related_pin : \"[dict get $a in]\";\n"
                if {$w ne ""} { append s "        when : \"$w\";\n" }
                foreach {nm edge} {rise_power rise fall_power fall} {
                    append s [table power power_$n $nm $red $ds energy $edge "        " f5]
                }
                append s "      \}\n"
                incr ai
            }
            append s "    \}\n"
        }
        append s "  \}\n"
        return $s
    }

    # Write a library of RESULTS (list of task results, in order) to FILE.
    proc write_lib {file libname corner reslist} {
        set kinds {}
        foreach r $reslist {
            if {![dict exists $r net]} { continue }
            set o [lindex [dict get $r net] 2]
            if {[string match *.cdl $o]} { set k "hand-written CDL, no parasitics" } elseif {
                [file dirname [file normalize $o]] eq [file normalize [file join [builddir] ext]]} {
                set k "extracted build/ext"
            } else { set k "folder [file tail [file dirname $o]]" }
            if {$k ni $kinds} { lappend kinds $k }
        }
        set nk [expr {[llength $kinds] ? "; netlists: [join $kinds {, }]" : ""}]
        set text [lib_header $libname $corner $nk]
        foreach r $reslist { append text [cell_text $r] }
        append text "\}\n"
        ::hatsel::atomic $file { write_file $path $text }
        return $file
    }

    # Parse "-opt value" pairs against ALLOWED defaults; one-line errors.
    proc parse_opts {cmd argl defaults} {
        set o $defaults
        if {[llength $argl] % 2} {
            set last [lindex $argl end]
            if {[dict exists $defaults $last]} { fail "option '$last' needs a value" }
            fail "unknown option '$last' for $cmd; options: [join [dict keys $defaults] {, }]"
        }
        foreach {k v} $argl {
            if {![dict exists $defaults $k]} {
                fail "unknown option '$k' for $cmd; options: [join [dict keys $defaults] {, }]"
            }
            dict set o $k $v
        }
        if {[dict exists $o -netlist]} {
            set n [dict get $o -netlist]
            if {$n ni {auto ext cdl} && ![file isdirectory $n]} {
                fail "-netlist must be auto, ext, cdl or a folder of <cell>.spice, not '$n'"
            }
        }
        if {[dict exists $o -jobs]} {
            set j [dict get $o -jobs]
            if {![string is integer -strict $j] || $j < 1} { fail "-jobs must be a positive integer, not '$j'" }
        }
        return $o
    }
}

# hatsel::char <cell> ?-corner C? ?-jobs N? ?-netlist S?
proc hatsel::char {args} {
    ::hatsel::check_pdk
    if {[llength $args] < 1 || [string match -* [lindex $args 0]]} {
        ::hatsel::fail "usage: hatsel::char <cell> ?-corner typ|slow|fast? ?-jobs N? ?-netlist auto|ext|cdl|DIR?"
    }
    set cell [lindex $args 0]
    set o [hatsel::char::parse_opts hatsel::char [lrange $args 1 end] \
        [dict create -corner typ -jobs [hatsel::char::nproc] -netlist [hatsel::char::netlist_source]]]
    set corner [hatsel::char::corner_name [dict get $o -corner]]
    ::hatsel::parse_name $cell
    if {[dict get [hatsel::char::cell_info $cell] kind] eq "unsupported"} {
        ::hatsel::fail "$cell has signal pins but no function and no seq; hatsel::char characterizes combinational, flip-flop, tie, tap and fill cells"
    }
    set t0 [::tcl::clock::milliseconds]
    set res [hatsel::char::run_tasks [list [list $cell $corner]] -jobs [dict get $o -jobs] \
        -netlist [dict get $o -netlist]]
    set file [file join [::hatsel::builddir] char $corner $cell.lib]
    hatsel::char::write_lib $file ${cell}_$corner $corner [dict values $res]
    puts "hatsel: $cell at $corner ([hatsel::char::corner_text $corner]): $file ([format %.1f [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]] s)"
    return $file
}
