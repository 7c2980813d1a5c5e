# Step control of the characterizer (tcl/char.tcl tstep, step_opts: one
# control for every bench that measures an output edge): the
# characterizer's own decks against the same decks with every transient's
# step cap at 0.5 ps, at the two input-slew ends (0.02 and 2.5 ns) into the
# smallest table load (1 fF), where the output edge is fastest against the
# input ramp:
#   clock-to-Q bench (seq_deck_cq): hs33_tgff24, hs33_dff17;
#   logic-arc bench (deck_arc): hs33_buf_1 A->X and every S->X arc of
#   hs33_mux2_1 (two stages behind the input: their output switches in
#   tens of ps whatever the input ramp, issue 20).
# PASS when delay and output transition, rise and fall, are within 2 % of
# the 0.5 ps run (bound set before the results; over all 49 points of every
# logic arc at tt the control is within 1.3 %, docs/char.md). Guards: the
# former controls must fail: for the flops a cap of at least 10 ps growing
# with the CLK ramp, ngspice's default trtol (Q transition 21.7 % slow at
# the 2.5 ns CLK slew); for the logic arcs the cap alone growing with the
# input ramp from 1 ps, default trtol (hs33_mux2_1 S->X rise transition
# 25 % slow at 2.5 ns, 1 fF). At tt.   tclsh tests/test_step.tcl
source [file join [file dirname [file normalize [info script]]] char_head.tcl]
set bound 0.02
set pts {{lo 0.02 0.001} {hi 2.5 0.001}}

namespace eval hatsel::char {
    # the deck with every step cap at 0.5 ps
    proc fine {d} { regsub -all -line {^tran \S+ (\S+) 0 \S+$} $d {tran 0.5e-12 \1 0 0.5e-12} }
    # SCRIPT evaluated (here) with the former control FLOOR (s) and TRTOL
    proc former {floor trtol script} {
        use tstep_floor step_trtol
        lassign [list $tstep_floor $step_trtol] f0 t0
        lassign [list $floor $trtol] tstep_floor step_trtol
        set r [uplevel 1 $script]
        lassign [list $f0 $t0] tstep_floor step_trtol
        return $r
    }
    set cinfo [corner tt_3p30V_25C]
    set V [dict get $cinfo vdd]
    set dir [rundir tt_3p30V_25C]
    # cases: name -> {cell kind arc}; kind cq (the flop bench) or arc (arc
    # index ARC of the cell's arc list)
    set cases [dict create]
    foreach cell {hs33_tgff24 hs33_dff17} { dict set cases $cell [list $cell cq ""] }
    set ai 0
    foreach arc [dict get [cell_info hs33_buf_1] arcs] { dict set cases hs33_buf_1_a$ai [list hs33_buf_1 arc $ai]; incr ai }
    set ai 0
    foreach arc [dict get [cell_info hs33_mux2_1] arcs] {
        if {[dict get $arc in] eq "S"} { dict set cases hs33_mux2_1_S_a$ai [list hs33_mux2_1 arc $ai] }
        incr ai
    }
    set jobs {}; set meta {}
    dict for {name c} $cases {
        lassign $c cell kind ai
        set info [cell_info $cell]
        set net [netlist $cell auto]
        if {$kind eq "cq"} {
            set d [seq_deck_cq $info $cinfo $net $::pts 1.0]
            set old [former 10e-12 7 { seq_deck_cq $info $cinfo $net $::pts 1.0 }]
        } else {
            set arc [lindex [dict get $info arcs] $ai]
            # settling windows 4x (the characterizer's first re-run: a mux's
            # S->X at 20 ps and 1 fF outlasts the first guess); the step
            # cap does not depend on the window
            set d [deck_arc $info $cinfo $net $arc $::pts 4.0]
            set old [former 1e-12 7 { deck_arc $info $cinfo $net $arc $::pts 4.0 }]
        }
        foreach {tag text} [list now $d fine [fine $d] old $old] {
            write_file [file join $dir step_${name}_$tag.sp] $text
            lappend jobs [list $dir step_${name}_$tag.sp]; lappend meta [list $name $tag]
        }
    }
    set res [dict create]
    foreach m $meta log [run_jobs $jobs [expr {min(6, [::hatsel::spice::jobs])}]] {
        lassign $m name tag
        lassign [dict get $cases $name] cell kind ai
        if {[catch {
            if {$kind eq "cq"} {
                dict for {pt r} [seq_parse_cq $log "$name $tag"] {
                    set load [lindex [lsearch -inline -index 0 $::pts $pt] 2]
                    dict set res $name $tag $pt [seq_reduce_cq $r $V $load]
                }
            } else {
                set pos [expr {[dict get [lindex [dict get [cell_info $cell] arcs] $ai] sense] eq "positive_unate"}]
                dict for {pt r} [parse_arc $log $V "$name $tag"] {
                    set load [lindex [lsearch -inline -index 0 $::pts $pt] 2]
                    set p [reduce_point $r $V $load $pos]
                    if {![dict get $p settled]} { error "point $pt did not settle" }
                    dict set res $name $tag $pt $p
                }
            }
        } err]} { ::fail step_$name "$tag: $err" }
    }
    # worst relative error of TAG against the 0.5 ps run: {err what}
    proc worst {res name tag} {
        set w 0; set at ""
        foreach pt [lmap p $::pts {lindex $p 0}] {
            foreach e {rise fall} {
                foreach k {delay tran} {
                    set a [dict get $res $name fine $pt $e $k]; set b [dict get $res $name $tag $pt $e $k]
                    set r [expr {abs($b - $a) / abs($a)}]
                    if {$r > $w} { set w $r; set at [format "%s %s %s %.4f ns against %.4f" $pt $e $k $b $a] }
                }
            }
        }
        return [list $w $at]
    }
    # the guard: each bench's former control must fail somewhere
    set caught [dict create]
    dict for {name c} $cases {
        set kind [lindex $c 1]
        if {![dict exists $res $name fine] || ![dict exists $res $name now] || ![dict exists $res $name old]} { ::fail step_$name "a run gave no result"; continue }
        lassign [worst $res $name now] w at
        set msg [format "worst %.2f %% (%s), bound %.0f %%" [expr {$w * 100}] $at [expr {$::bound * 100}]]
        if {$w <= $::bound} { ::pass step_$name $msg } else { ::fail step_$name $msg }
        lassign [worst $res $name old] w at
        if {$w > $::bound} { dict lappend caught $kind [format "%s %.2f %% (%s)" $name [expr {$w * 100}] $at] }
        if {$kind eq "cq"} {
            # every flop: the former cap was caught on each
            set msg [format "the former step control: worst %.2f %% (%s)" [expr {$w * 100}] $at]
            if {$w > $::bound} { ::pass guard_step_$name "caught: $msg" } else { ::fail guard_step_$name "not caught: $msg" }
        }
    }
    if {[dict exists $caught arc]} {
        ::pass guard_step_logic "the former logic-arc control caught: [join [dict get $caught arc] {; }]"
    } else { ::fail guard_step_logic "the former logic-arc control (cap growing with the input ramp, default trtol) is within $::bound of the 0.5 ps run on every case" }
}
exit [expr {$nfail ? 1 : 0}]
