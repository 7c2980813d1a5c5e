# HATSEL characterization: the Liberty benches (users of the SPICE engine,
# tcl/spice.tcl) and a Liberty (NLDM) writer. Sourceable by plain tclsh and
# inside Magic; it draws nothing. User command (also at the Magic prompt):
#     hatsel::char <cell> ?-corner NAME? ?-jobs N? ?-netlist auto|ext|cdl|DIR?
# writes build/char/<corner>/<cell>.lib (a library holding one cell).
# tcl/charlib.tcl builds lib/hs33_<corner>.lib for all cells.
# Files: char.tcl (cells, arcs, options, the command), charcomb.tcl
# (combinational benches, the task pool), charwrite.tcl (Liberty text),
# charseq*.tcl (flip-flops).

if {![info exists ::hatsel::registry]} {
    source [file join [file dirname [file normalize [info script]]] hatsel.tcl]
}
foreach f {spice.tcl charcomb.tcl charwrite.tcl charseq.tcl charseqcon.tcl charseqlib.tcl charlatch.tcl charreset.tcl} {
    source [file join [file dirname [file normalize [info script]]] $f]
}

namespace eval hatsel::char {
    namespace import ::hatsel::spice::fmt ::hatsel::spice::num ::hatsel::spice::write_file \
        ::hatsel::spice::nproc ::hatsel::spice::warn
    # ---- corners --------------------------------------------------------
    # Every corner is named by its PVT name (the engine's pvt: process,
    # supply, temperature, e.g. ss_3p00V_125C); typ/slow/fast and tt/ss/ff
    # are aliases of the three committed ones, whose long names these are.
    variable long [dict create tt_3p30V_25C typ ss_3p00V_125C slow ff_3p60V_m40C fast]

    # ---- table indices --------------------------------------------------
    # input slew (ns, 20-80 %), and load (pF) per unit of drive strength:
    # a cell of drive N is loaded with N times these values.
    variable slews {0.02 0.06 0.15 0.3 0.6 1.2 2.5}
    variable loads {0.001 0.004 0.01 0.02 0.04 0.08 0.15}
    # the table point at which input capacitance is taken (slew, load
    # index): the middle of the slew axis, 0.3 ns, about what a drive-1
    # cell gives into 20 fF here (a pin whose charge moves with slew gets
    # a *_capacitance_range beside it where the bench measures every slew)
    variable cap_point {3 2}
    # guess of the output resistance of a drive-1 cell (kohm), only to size
    # the settling window; a window found too short is re-run longer
    variable rguess 20.0
    # settled means within this fraction of the supply at the window end
    variable settle_tol 0.01
    # settling window after each input edge: ramp + settle_tau x (guessed)
    # load time constant + settle_add (s)
    variable settle_tau 6.0
    variable settle_add 0.1e-9
    # Step control of every transient bench that measures an output edge
    # (logic arcs, clock-to-Q, pins, RESET_B->Q; `tstep`, `step_opts`): the
    # step cap is max(load time constant, ramp / tdiv) / div, at least
    # tstep_floor, at most tstep_max (s), and ngspice's truncation-error
    # tolerance trtol is step_trtol (its default 7), so that the simulator
    # takes small steps where a node moves fast, whatever the input ramp.
    # The output of a multi-stage cell switches in tens of ps even under a
    # 2.5 ns input ramp: the former logic-arc control (the cap alone, 1 ps
    # floor, default trtol) let the cap grow to 41 ps with the ramp there
    # and wrote output transitions up to 25 % too slow (hs33_mux2_1 S->X,
    # issue 20). Against a 0.5 ps cap at all 49 points of every logic arc
    # (tt, docs/char.md): delay, transition and energy within 1.3 %, for
    # about 23 % less CPU; the flop benches' numbers in docs/char.md.
    variable tstep_div 25.0
    variable tstep_floor 100e-12
    variable tstep_max 200e-12
    variable tstep_tdiv 4.0
    variable step_trtol 0.2

    variable prefix hs33

    proc fail {msg} { return -code error -errorcode HATSEL "hatsel: $msg" }
    # (Magic hides the clock command: ::tcl::clock::milliseconds is used)

    # A corner name or alias -> its PVT name; else the engine's one-line
    # error naming what is allowed
    proc corner_name {c} { return [dict get [::hatsel::spice::pvt $c] name] }

    # -> dict name model vdd temp process long
    proc corner {c} {
        use long
        set n [corner_name $c]
        set d [::hatsel::spice::pvt $n]
        return [dict merge $d [dict create long [expr {[dict exists $long $n] ? [dict get $long $n] : [dict get $d name]}]]]
    }

    # `use a b c`: the namespace variables a b c in the calling proc
    proc use {args} { foreach v $args { uplevel 1 [list variable $v] } }

    # the step cap (s) of a point with load time constant TAU and input
    # ramp T (s), and the .option words that go with it (above)
    proc tstep {tau T} {
        use tstep_div tstep_floor tstep_max tstep_tdiv
        return [expr {max($tstep_floor, min($tstep_max, max($tau, $T / $tstep_tdiv) / $tstep_div))}]
    }
    proc step_opts {} {
        use step_trtol
        return [list trtol=$step_trtol]
    }

    proc repo {} { return $::hatsel::root }
    proc builddir {} { return [::hatsel::builddir] }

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
    # CLK next_state D q Q}; benches in charseq.tcl), latch / icg (a registry
    # model {kind latch ...} / {kind icg ...}) and antenna (charlatch.tcl),
    # unsupported (signal pins without a function).
    # Cells whose characterization fails at a committed corner, with why:
    # left out of the Liberty (loudly, by charlib) until the cell is fixed,
    # never given a table that was not measured. docs/char.md lists them.
    # (none at present: hs33_tcff21, whose Q is its storage node, is
    # characterized with a smaller load axis, registry load_scale)
    variable not_characterized {}
    proc cell_info {cell} {
        variable not_characterized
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
        if {[dict exists $not_characterized $cell]} {
            set kind unsupported
        } elseif {[dict exists $e seq] && [dict get $e seq] ne ""
            && [dict exists $e seq preset]} {
            # a flop with an asynchronous preset: no bench for it yet
            set kind unsupported
        } elseif {[dict exists $e seq] && [dict get $e seq] ne ""} {
            # flip-flop: Q is the state IQ; D and CLK inputs
            set seq [dict get $e seq]
            foreach k {clocked_on next_state q} {
                if {![dict exists $seq $k]} { fail "cell $cell: seq lacks '$k'" }
            }
            set q [dict get $seq q]
            set outs [list $q]
            dict set fns $q IQ
            # a clear and Q_N (charreset.tcl): RESET_B an input, Q_N = IQN
            if {[dict exists $seq qn]} { lappend outs [dict get $seq qn]; dict set fns [dict get $seq qn] IQN }
            set ins {}
            foreach p $pins { if {$p ni {VDD VSS} && $p ni $outs} { lappend ins $p } }
            foreach k {clocked_on next_state} {
                if {[dict get $seq $k] ni $ins} { fail "cell $cell: seq $k '[dict get $seq $k]' is not an input pin" }
            }
            set nin [expr {2 + [dict exists $seq clear]}]
            if {[llength $ins] != $nin} { fail "cell $cell: a D flip-flop with this seq has $nin inputs, not '$ins'" }
            if {[dict exists $seq clear]} { rst_check $cell $seq $ins $outs }
            set kind seq
        } elseif {[dict exists $e model] && [dict get $e model] ne ""} {
            # latch or clock gate (charlatch.tcl): seq-like pins, one arc
            lassign [latch_model $cell [dict get $e model] $pins] kind seq arcs outs ins fns
        } elseif {![llength $outs] && $func eq "antenna"} {
            set kind antenna
        } elseif {![llength $outs] && [llength $ins]} {
            # signal pins without a function: nothing these benches describe
            set kind unsupported
        }
        # dscale: the load axis (loads x dscale) and the guessed output
        # resistance (rguess / dscale) of the settling windows: the drive,
        # times the registry's load_scale for a weak output; cscale: the
        # drive alone, for the benches at seq_cload (setup/hold, pulse
        # widths, reset), so every flop's constraints are taken at 10 fF
        set dn [expr {[string is double -strict $drive] ? $drive : 1}]
        set ls [dict get $e load_scale]
        return [dict create name $cell func $func drive $drive dscale [expr {$ls == 1 ? $dn : $dn * $ls}] cscale $dn \
            q_storage [dict get $e q_storage] area [cell_area $cell] \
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
    # SOURCE: auto or ext (the extraction; a missing one fails: a Liberty is
    # never characterized from the hand-written CDL), cdl (exploration
    # only, marked in the library comment), or a folder of <cell>.spice.
    proc netlist_source {} {
        if {[info exists ::env(HATSEL_CHAR_NETLIST)] && $::env(HATSEL_CHAR_NETLIST) ne ""} {
            return $::env(HATSEL_CHAR_NETLIST)
        }
        return auto
    }

    # Returns {text ports origin plain} for CELL: text with parallel fingers
    # merged (::hatsel::spice::merge_parallel: the same circuit, fewer
    # devices to evaluate; characterization uses the nominal models only),
    # plain as extracted. The leakage benches take plain: ngspice adds a
    # fixed conductance per device (about 5e-16 S), which an instance with
    # m=N carries once, not N times, and at ff -40 C that is most of a
    # big inverter's picowatt leakage.
    proc netlist {cell source} {
        set n [::hatsel::spice::subckt $cell [::hatsel::spice::netfile $cell $source]]
        set text [join [::hatsel::spice::merge_parallel [split [dict get $n text] \n]] \n]
        return [list $text [dict get $n ports] [dict get $n origin] [dict get $n text]]
    }
    # NET with the netlist as extracted (the leakage benches)
    proc plain {net} {
        lassign $net text ports origin plain
        return [list $plain $ports $origin $plain]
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
        ::hatsel::fail "usage: hatsel::char <cell> ?-corner typ|slow|fast|<PVT name, e.g. ss_3p00V_125C>? ?-jobs N? ?-netlist auto|ext|cdl|DIR?"
    }
    set cell [lindex $args 0]
    set o [hatsel::char::parse_opts hatsel::char [lrange $args 1 end] \
        [dict create -corner typ -jobs [::hatsel::spice::jobs] -netlist [hatsel::char::netlist_source]]]
    set corner [hatsel::char::corner_name [dict get $o -corner]]
    ::hatsel::parse_name $cell
    if {[dict get [hatsel::char::cell_info $cell] kind] eq "unsupported"} {
        ::hatsel::fail "$cell has signal pins but no function and no seq; hatsel::char characterizes combinational, flip-flop, latch, clock-gate, antenna, tie, tap and fill cells"
    }
    set t0 [::tcl::clock::milliseconds]
    set res [hatsel::char::run_tasks [list [list $cell $corner]] -jobs [dict get $o -jobs] \
        -netlist [dict get $o -netlist]]
    set r [dict get $res [list $cell $corner]]
    if {[dict exists $r error]} { return -code error -errorcode HATSEL [dict get $r error] }
    set file [file join [::hatsel::builddir] char $corner $cell.lib]
    hatsel::char::write_lib $file ${cell}_$corner $corner [dict values $res]
    puts "hatsel: $cell at $corner ([hatsel::char::corner_text $corner]): $file ([format %.1f [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]] s)"
    return $file
}
