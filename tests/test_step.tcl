# Step control of the clock-to-Q bench (tcl/charseq.tcl seq_tstep,
# seq_step_opts): the characterizer's own deck (seq_deck_cq) against the
# same deck with every transient's step cap at 1 ps, at the two CLK slew
# ends (0.02 and 2.5 ns) into the smallest table load (1 fF), where Q's
# edge is fastest against the CLK ramp. PASS when clock-to-Q and the Q
# transition, rise and fall, are within 2 % of the 1 ps run (bound set
# before the results; the step control was chosen at 0.22 % / 0.94 % over
# all loads, docs/char.md). Guard: the former step control (a cap of at
# least 10 ps growing with the CLK ramp, ngspice's default trtol) must
# fail: its Q transition at the 2.5 ns CLK slew was 21.7 % slow.
# hs33_tgff24 and hs33_dff17 at tt.   tclsh tests/test_step.tcl
source [file join [file dirname [file normalize [info script]]] char_head.tcl]
set bound 0.02
set pts {{lo 0.02 0.001} {hi 2.5 0.001}}

namespace eval hatsel::char {
    # the deck with every step cap at 1 ps
    proc fine {d} { regsub -all -line {^tran \S+ (\S+) 0 \S+$} $d {tran 1e-12 \1 0 1e-12} }
    set jobs {}; set meta {}
    set dir [rundir tt_3p30V_25C]
    foreach cell {hs33_tgff24 hs33_dff17} {
        set info [cell_info $cell]
        set cinfo [corner tt_3p30V_25C]
        set net [netlist $cell auto]
        set d [seq_deck_cq $info $cinfo $net $::pts 1.0]
        # the former step control, for the guard
        use seq_tstep_floor seq_trtol
        lassign [list $seq_tstep_floor $seq_trtol] f0 t0
        lassign {10e-12 7} seq_tstep_floor seq_trtol
        set old [seq_deck_cq $info $cinfo $net $::pts 1.0]
        lassign [list $f0 $t0] seq_tstep_floor seq_trtol
        foreach {tag text} [list now $d fine [fine $d] old $old] {
            write_file [file join $dir step_${cell}_$tag.sp] $text
            lappend jobs [list $dir step_${cell}_$tag.sp]; lappend meta [list $cell $tag]
        }
    }
    set res [dict create]
    foreach m $meta log [run_jobs $jobs [expr {min(6, [::hatsel::spice::jobs])}]] {
        lassign $m cell tag
        if {[catch {
            dict for {pt r} [seq_parse_cq $log "$cell $tag"] {
                set load [lindex [lsearch -inline -index 0 $::pts $pt] 2]
                dict set res $cell $tag $pt [seq_reduce_cq $r [dict get [corner tt_3p30V_25C] vdd] $load]
            }
        } err]} { ::fail step_$cell "$tag: $err" }
    }
    # worst relative error of TAG against the 1 ps run: {err what}
    proc worst {res cell tag} {
        set w 0; set at ""
        foreach pt [lmap p $::pts {lindex $p 0}] {
            foreach e {rise fall} {
                foreach k {delay tran} {
                    set a [dict get $res $cell fine $pt $e $k]; set b [dict get $res $cell $tag $pt $e $k]
                    set r [expr {abs($b - $a) / abs($a)}]
                    if {$r > $w} { set w $r; set at [format "%s %s %s %.4f ns against %.4f" $pt $e $k $b $a] }
                }
            }
        }
        return [list $w $at]
    }
    foreach cell {hs33_tgff24 hs33_dff17} {
        if {![dict exists $res $cell fine] || ![dict exists $res $cell now] || ![dict exists $res $cell old]} { ::fail step_$cell "a run gave no result"; continue }
        lassign [worst $res $cell now] w at
        set msg [format "worst %.2f %% (%s), bound %.0f %%" [expr {$w * 100}] $at [expr {$::bound * 100}]]
        if {$w <= $::bound} { ::pass step_$cell $msg } else { ::fail step_$cell $msg }
        lassign [worst $res $cell old] w at
        set msg [format "the former step control: worst %.2f %% (%s)" [expr {$w * 100}] $at]
        if {$w > $::bound} { ::pass guard_step_$cell "caught: $msg" } else { ::fail guard_step_$cell "not caught: $msg" }
    }
}
exit [expr {$nfail ? 1 : 0}]
