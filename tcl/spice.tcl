# HATSEL SPICE engine: the one place that names a PVT corner, finds and
# reads a cell's netlist, writes a deck head and runs ngspice decks in a
# pool. Every bench (the characterizer tcl/char*.tcl, the flop benches in
# bench/flops, the DC tests) is a user of these procs; none writes its own
# .lib/.temp/supply/instance lines or starts ngspice itself. Plain tclsh,
# also inside Magic; it draws nothing. Interface: docs/char.md "Engine".

namespace eval hatsel::spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # model sections of the kit's cornerMOShv.lib
    variable processes {tt ss ff sf fs}
    # supply and temperature fields of a PVT name (the kit's style)
    variable volts {3p00 3.00 3p30 3.30 3p60 3.60}
    variable temps {m40 -40 25 25 125 125}
    # nominal supply per process (issue 11: ss at 3.0 V, ff at 3.6 V)
    variable nominal {tt 3p30 ss 3p00 ff 3p60 sf 3p30 fs 3p30}
    # short names: typ/slow/fast, and tt/ss/ff as before the PVT names
    variable aliases {typ tt_3p30V_25C slow ss_3p00V_125C fast ff_3p60V_m40C
        tt tt_3p30V_25C ss ss_3p00V_125C ff ff_3p60V_m40C}

    namespace export fmt num write_file nproc warn slurp
    proc fail {msg} { return -code error -errorcode HATSEL "hatsel: $msg" }
    proc fmt {x} { return [format %.10g $x] }

    proc builddir {} {
        if {[llength [info commands ::hatsel::builddir]]} { return [::hatsel::builddir] }
        variable root
        if {[info exists ::env(HATSEL_BUILD)] && $::env(HATSEL_BUILD) ne ""} {
            return [file normalize $::env(HATSEL_BUILD)]
        }
        return [file join $root build]
    }

    # ---- corners ------------------------------------------------------------
    proc pvt_allowed {} {
        variable processes
        variable volts
        variable temps
        variable aliases
        return "<process>_<supply>V_<temp>C with process [join $processes /],\
            supply [join [dict keys $volts] /], temp [join [dict keys $temps] /]\
            (e.g. tt_3p30V_25C, ss_3p00V_m40C), or [join [dict keys $aliases] /]"
    }

    # The 15 corners of make allcorners: every process at its nominal supply,
    # each at every temperature.
    proc pvt_nominal {} {
        variable processes
        variable nominal
        variable temps
        set out {}
        foreach p $processes {
            foreach t [dict keys $temps] { lappend out ${p}_[dict get $nominal $p]V_${t}C }
        }
        return $out
    }

    # NAME (a PVT name or an alias) -> dict name (the PVT name) process model
    # vdd (V, 2 decimals) temp (C); MODEL overrides the model section (e.g.
    # mos_tt_mismatch for Monte Carlo). An unknown name: one line saying
    # what is allowed.
    proc pvt {name {model ""}} {
        variable processes
        variable volts
        variable temps
        variable aliases
        set n $name
        if {[dict exists $aliases $n]} { set n [dict get $aliases $n] }
        if {![regexp {^([a-z]+)_([0-9p]+)V_(m?[0-9]+)C$} $n -> p v t]} {
            fail "unknown corner '$name'; corners are [pvt_allowed]"
        }
        foreach {x l what} [list $p $processes process $v [dict keys $volts] supply $t [dict keys $temps] temperature] {
            if {$x ni $l} { fail "unknown $what '$x' in corner '$name'; corners are [pvt_allowed]" }
        }
        if {$model eq ""} { set model mos_$p }
        return [dict create name $n process $p model $model vdd [dict get $volts $v] temp [dict get $temps $t]]
    }

    # ---- netlists -------------------------------------------------------------
    # Where CELL's netlist comes from. MODE: auto or ext (the extraction in
    # <build>/ext: a release artifact is never made from anything else; a
    # missing one fails), cdl (the hand-written CDL, for exploration only,
    # said so on stderr), or a folder holding <cell>.spice.
    proc netfile {cell {mode auto}} {
        variable root
        switch -- $mode {
            auto - ext {
                set f [file join [builddir] ext $cell.spice]
                if {![file readable $f]} { fail "no extracted netlist '$f' for $cell: run make extract" }
            }
            cdl {
                set f [file join $root cdl $cell.cdl]
                if {![file readable $f]} { fail "no CDL netlist '$f'" }
                warn "WARNING: $cell: hand-written CDL $f (no parasitics), for exploration only, never a release artifact"
            }
            default {
                set f [file join $mode $cell.spice]
                if {![file readable $f]} { fail "no netlist '$f'" }
            }
        }
        return $f
    }

    variable warned {}
    proc warn {msg} {
        variable warned
        if {$msg in $warned} { return }
        lappend warned $msg
        puts stderr "hatsel: $msg"
    }

    proc slurp {file} {
        set f [open $file]; set t [read $f]; close $f
        return $t
    }
    proc write_file {file text} {
        set f [open $file w]
        puts -nonewline $f $text
        close $f
    }

    # Lines of TEXT with "+" continuations joined.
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

    # The one CDL -> SPICE conversion: kit-form M lines become X calls of
    # the kit's MOS subcircuits (m=1 dropped); everything else is kept.
    proc cdl2spice {lines origin} {
        set out {}
        foreach l $lines {
            if {[regexp {^\s*[Mm](\S+)\s+(.*)$} $l -> nm rest]} {
                set ps {}
                foreach kv $rest { if {![regexp -nocase {^m=1$} $kv]} { lappend ps $kv } }
                lappend out "XM$nm [join $ps]"
            } elseif {[regexp {^\s*[^*$.\s]} $l] && ![regexp {^\s*[XxCcRr]} $l]} {
                fail "cannot read line '$l' in '$origin'"
            } else { lappend out $l }
        }
        return $out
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

    # Parallel fingers merged: X lines inside a .subckt with the same model,
    # gate, bulk and parameters and the same drain/source pair (either way
    # round: the MOS is symmetric) become one line with m=N, the kit's
    # multiplier (its subcircuit passes m to PSP's mult, which scales every
    # current and charge). The circuit is the same; the simulator evaluates
    # one device where the layout has N fingers (hs33_clkbuf_16: 48 -> 8).
    # For nominal models only: the mismatch sections draw one sample per
    # instance, and N fingers are N samples.
    proc merge_parallel {lines} {
        set out {}
        set first [dict create]
        set count [dict create]
        foreach l $lines {
            if {[regexp -nocase {^\s*\.subckt\s} $l]} { set first [dict create] }
            # X<name> d g s b model params (no m= of its own)
            if {![regexp {^\s*[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $l -> dd g s b mod ps]
                    || [regexp -nocase {(^|\s)m=} $ps]} {
                lappend out $l; continue
            }
            # one orientation: drain the lower name, its ad/pd with it
            set pv [dict create]
            foreach kv $ps { lassign [split $kv =] pa v; dict set pv [string tolower $pa] $v }
            if {[string compare $dd $s] > 0} {
                lassign [list $s $dd] dd s
                foreach {pa pb} {ad as pd ps} {
                    lassign [list [expr {[dict exists $pv $pa] ? [dict get $pv $pa] : ""}] [expr {[dict exists $pv $pb] ? [dict get $pv $pb] : ""}]] va vb
                    dict unset pv $pa; dict unset pv $pb
                    if {$vb ne ""} { dict set pv $pa $vb }
                    if {$va ne ""} { dict set pv $pb $va }
                }
            }
            set k [list $mod $g $b $dd $s [lsort -stride 2 $pv]]
            if {[dict exists $first $k]} {
                # a further finger: the first line (a valid writing of the
                # same device) counts it
                dict incr count [dict get $first $k]
                continue
            }
            dict set first $k [llength $out]
            lappend out $l
        }
        # the other lines as they were; a merged one carries m=N
        dict for {i n} $count { lset out $i "[lindex $out $i] m=[expr {$n + 1}]" }
        return $out
    }

    # The one netlist reader: subcircuit CELL of FILE (.spice, or .cdl
    # converted) -> dict ports (pin order of the .subckt line), body (its
    # element lines, in file order), text (the whole file, .end removed,
    # elements in canonical order: what a deck includes), origin (FILE).
    proc subckt {cell file} {
        set lines [joined_lines [slurp $file]]
        if {[string match *.cdl $file]} { set lines [cdl2spice $lines $file] }
        set lines [lmap l $lines {expr {[regexp -nocase {^\s*\.end\s*$} $l] ? [continue] : $l}}]
        set ports ""
        set body {}
        set in 0
        foreach l $lines {
            set t [string trim $l]
            if {!$in} {
                if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> n rest] && $n eq $cell} {
                    set ports [lmap x $rest {expr {[string first = $x] < 0 ? $x : [continue]}}]
                    set in 1
                }
                continue
            }
            if {[regexp -nocase {^\.ends} $t]} { break }
            if {$t ne "" && ![string match {[*$]*} $t]} { lappend body $t }
        }
        if {!$in} { fail "no '.subckt $cell' in '$file'" }
        return [dict create ports $ports body $body text [join [canonical $lines] \n] origin $file]
    }

    # ---- deck head --------------------------------------------------------------
    # Node of a pin or net in a deck: n_<name> in lower case, characters that
    # ngspice vectors dislike made _; the supplies are vdd and vss.
    proc node {n} {
        if {$n in {VDD VSS}} { return [string tolower $n] }
        return n_[regsub -all {[^a-z0-9_]} [string tolower $n] _]
    }

    # Instance line: subcircuit SUB with PORTS, each connected to [node]; a
    # port outside PINS (signal pins and VDD VSS) or a pin missing fails.
    proc instance {name sub ports pins what} {
        foreach p $ports { if {$p ni $pins} { fail "$what has port '$p', not a pin of the cell" } }
        foreach p $pins { if {$p ni $ports} { fail "$what lacks port '$p'" } }
        return "$name [join [lmap p $ports {node $p}]] $sub\n"
    }

    # The one deck head. Options:
    #   -pvt DICT       corner (from pvt): model section, temperature, supply
    #   -title LIST     comment lines
    #   -options LIST   .option words besides num_threads=1
    #   -netlist TEXT   subcircuit text (from subckt)
    #   -inst LINE      the cell's instance (from instance)
    # Supplies: vdd (VDD) and vss (0 V); the extraction ties the bodies to
    # VDD/VSS as the row's taps do (tcl/views.tcl).
    proc head {args} {
        set o [dict merge {-title {} -options {} -netlist "" -inst ""} $args]
        set c [dict get $o -pvt]
        set h ""
        foreach l [dict get $o -title] { append h "* $l\n" }
        append h ".lib cornerMOShv.lib [dict get $c model]\n.temp [dict get $c temp]\n"
        append h ".option [join [concat [dict get $o -options] num_threads=1]]\n"
        append h "[dict get $o -netlist]\n"
        append h "vdd vdd 0 [fmt [dict get $c vdd]]\nvss vss 0 0\n"
        append h [dict get $o -inst]
        return $h
    }

    # ---- pool ---------------------------------------------------------------------
    # A run folder with the kit's .spiceinit.
    proc rundir {dir} {
        file mkdir $dir
        set si [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
        if {![file readable $si]} { fail "no '$si'" }
        file copy -force $si [file join $dir .spiceinit]
        return $dir
    }

    # JOBS: list of {dir deck} (or dicts with dir, deck); runs up to N
    # ngspice -b at once (OMP_NUM_THREADS=1), each writing deck.log. Returns
    # the logs in job order. DONECMD / STARTCMD, if given, are called with
    # the job index when a job ends / starts.
    proc run {jobs {n 0} {donecmd ""} {startcmd ""}} {
        variable pool
        if {$n <= 0} { set n [jobs] }
        array unset pool
        set pool(left) [llength $jobs]
        set pool(active) 0
        set saved {}
        foreach {k v} {OMP_NUM_THREADS 1 PDK ihp-sg13g2} {
            lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
            set ::env($k) $v
        }
        set jobs [lmap j $jobs {expr {[dict exists $j dir] ? [list [dict get $j dir] [dict get $j deck]] : $j}}]
        set next 0
        try {
            while {$pool(left) > 0} {
                while {$pool(active) < $n && $next < [llength $jobs]} {
                    lassign [lindex $jobs $next] dir deck
                    # sh keeps the pipe open until ngspice has ended (no
                    # exec, a command after it): the pipe's end is the job's
                    # end. (With exec, the redirection closed the pipe at the
                    # start, and the blocking close in job_ev then waited for
                    # the jobs in start order: finished jobs sat as zombies
                    # behind a long one and their slots stayed empty.)
                    set ch [open |[list /bin/sh -c "cd '$dir' && ngspice -b '$deck' > '$deck.log' 2>&1; echo \$?"] r]
                    fconfigure $ch -blocking 0
                    fileevent $ch readable [list ::hatsel::spice::job_ev $ch $next $donecmd]
                    if {$startcmd ne ""} { {*}$startcmd $next }
                    incr pool(active)
                    incr next
                }
                vwait ::hatsel::spice::pool(tick)
            }
        } finally {
            foreach {k v} $saved {
                if {[lindex $v 0]} { set ::env($k) [lindex $v 1] } else { unset -nocomplain ::env($k) }
            }
        }
        return [lmap j $jobs {slurp [file join {*}$j].log}]
    }

    proc job_ev {ch idx donecmd} {
        variable pool
        read $ch
        if {![eof $ch]} { return }
        fconfigure $ch -blocking 1
        catch {close $ch}
        incr pool(active) -1
        incr pool(left) -1
        # a failing progress callback (e.g. stdout closed) must not stall the pool
        if {$donecmd ne ""} { catch { {*}$donecmd $idx } }
        set pool(tick) 1
    }

    # Default pool size: $HATSEL_JOBS, else the machine's cores.
    proc jobs {} {
        if {[info exists ::env(HATSEL_JOBS)] && [string is integer -strict $::env(HATSEL_JOBS)] && $::env(HATSEL_JOBS) > 0} {
            return $::env(HATSEL_JOBS)
        }
        return [nproc]
    }
    # (nproc answers OMP_NUM_THREADS when it is set, and the test runner sets
    # it to 1 for ngspice: ask without it)
    proc nproc {} {
        if {![catch {exec env -u OMP_NUM_THREADS nproc} n] && [string is integer -strict $n] && $n > 0} { return $n }
        return 1
    }

    # ---- measures -------------------------------------------------------------------
    # Every deck ends its .control with "echo DONE"; its results are echo
    # lines "TAG values...". -> list of the value lists of the TAG lines;
    # fails with the log's end if ngspice did not finish.
    proc lines {log tag what} {
        if {[string first DONE $log] < 0} {
            fail "ngspice failed for $what:\n[string range $log end-2000 end]"
        }
        set out {}
        foreach l [split $log \n] {
            if {[string match "$tag *" $l]} { lappend out [lrange $l 1 end] }
        }
        return $out
    }

    # Deck D with its end: the DONE marker that lines looks for, and a save
    # of the vectors its .control reads (saves).
    proc done {d} { return [saves "${d}echo DONE\n.endc\n.end\n"] }

    # Deck D with "save" first in its .control, naming every v(node) and
    # i(source) the section reads. Without it ngspice keeps every node and
    # branch of the extracted netlist at every time point, a third of a
    # transient's run time; the time points and the solution are the same
    # (the Liberty files regenerate byte for byte). D is left as it is when
    # its .control may read a vector some other way (a device's @param, a
    # meas without v() or i()): an unsaved vector read there would fail the
    # measure, not change it.
    proc saves {d} {
        set i [string first "\n.control\n" $d]
        if {$i < 0} { return $d }
        set ctl [string range $d [expr {$i + 10}] end]
        foreach l [split $ctl \n] {
            set l [string trim $l]
            if {[string match -nocase "alter *" $l]} continue
            if {[string first @ $l] >= 0} { return $d }
            if {[string match -nocase "meas*" $l] && ![regexp -nocase {\m[vi]\(} $l]} { return $d }
        }
        set vs [lsort -unique [regexp -all -inline -nocase {\m[vi]\([^()\s]+\)} $ctl]]
        if {![llength $vs]} { return $d }
        return "[string range $d 0 [expr {$i + 9}]]save [join $vs]\n$ctl"
    }

    proc num {x what} {
        if {![string is double -strict $x]} { fail "simulation gave no value for $what ('$x')" }
        return $x
    }
}
