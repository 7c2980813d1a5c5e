# Known limits: a check that a cell fails at a named point, found by the
# test run and kept visible until the cell is fixed (each names its open
# issue). The test prints XFAIL while the point fails as stated, and FAILs
# when it passes (the entry must then go) or when the check no longer runs;
# tests/run.tcl lists the XFAILs under its count; the cell's datasheet
# names each one (tcl/datasheet.tcl). Never a way to make a new failure
# pass: an entry is a cell defect with its evidence, stated where users read.
namespace eval hatsel::limits {
    # check name -> {cell issue what ?dont_use?}; dont_use: the limit makes
    # the cell's Liberty optimistic, so the platform keeps synthesis and the
    # resizer from picking it (flow/platform_cells.tcl); hand netlists may
    # still place it, timed with the known error in mind
    variable known {
        flopgrid_mc_hs33_dff17_fs_3p00V_m40C_inv1_s154 {hs33_dff17 9 {one of 200 mismatch samples (seed 154 of the kit's mos_fs_mismatch) at mos_fs, 3.0 V, -40 C with D from hs33_inv_1 loses a write of 1 in the master: D reaches only 2.47 V and x2 stays near 1.2 V against the keeper NM0 (0.3/0.9), so Q keeps 0 at 10 of 24 edges; it passes with an ideal D, and 0 of 200 fail at tt and at ss 3.0 V 125 C with either driver. NM0 and PM0 at L 1.35 pass it (0 of 200) but the drawn 24-site cell fails the kit's TGO.f/TGO.e (docs/flops_circuit.md)}}
        allgrid_hs33_lrff19_ss_3p60V_125C_ideal {hs33_lrff19 12 {with D from an ideal source (a step no cell gives), Q moves 361 mV (limit 10 % of VDD, 360 mV) while CLK is low, Q = 0 and D toggles: with the foot NM6 off, NM4 and NM5 are on together while x2 and x3 cross, QB and QS share charge through k and the output inverter passes QB's dip to Q (docs/flops_circuit.md); with D from hs33_inv_1 every grid point passes, and 200 mismatch samples at fs 3.6 V 125 C pass; a fix is longer NM4/NM5 (make allcorners, bench/flops/allgrid.tcl)}}
        allgrid_hs33_lrff19_ff_3p60V_125C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 362 mV (limit 360 mV); passes with D from hs33_inv_1}}
        allgrid_hs33_lrff19_fs_3p00V_25C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 308 mV (limit 300 mV); passes with D from hs33_inv_1}}
        allgrid_hs33_lrff19_fs_3p00V_125C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 318 mV (limit 300 mV); passes with D from hs33_inv_1}}
        allgrid_hs33_lrff19_fs_3p30V_25C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 353 mV (limit 330 mV); passes with D from hs33_inv_1}}
        allgrid_hs33_lrff19_fs_3p30V_125C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 378 mV (limit 330 mV); passes with D from hs33_inv_1}}
        allgrid_hs33_lrff19_fs_3p60V_25C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 400 mV (limit 360 mV); passes with D from hs33_inv_1}}
        allgrid_hs33_lrff19_fs_3p60V_125C_ideal {hs33_lrff19 12 {the same transparency dip with an ideal D: Q moves 440 mV (limit 360 mV); passes with D from hs33_inv_1}}
        cleanq_hs33_tcff21_tt_3p30V_25C_qfall {hs33_tcff21 12 {Q is the slave's bistable node itself (21 T, no output inverter): its fall has a plateau inside 30-70 % of the swing while the bistable flips (10-90 % over 30-70 % time 1.64, a ramp gives 2.0), so the next gate (hs33_inv_1 into 10 fF) is 0.337 ns in SPICE against OpenSTA's 0.285 ns from the Liberty's ramp: -15.6 %, beyond 10 % (tests/test_cleanq.tcl); an NLDM table cannot describe the plateau} dont_use}
        cleanq_hs33_tcff21_ss_3p00V_125C_qfall {hs33_tcff21 12 {the same plateau on the Q fall at ss 3.0 V 125 C: next gate 0.532 ns in SPICE, 0.442 ns in OpenSTA (-16.9 %)} dont_use}
        cleanq_hs33_tcff21_ff_3p60V_m40C_qfall {hs33_tcff21 12 {the same plateau on the Q fall at ff 3.6 V -40 C: next gate 0.234 ns in SPICE, 0.197 ns in OpenSTA (-15.8 %)} dont_use}
    }
    variable seen {}

    # The verdict of check NAME: PASS/FAIL, or XFAIL for a known limit that
    # still fails. PASSCMD/FAILCMD print and count (the test's pass/fail);
    # XFAILCMD, if given, takes the XFAIL instead of stdout.
    proc verdict {name ok txt passcmd failcmd {xfailcmd ""}} {
        variable known; variable seen
        lappend seen $name
        if {![dict exists $known $name]} {
            if {$ok} { {*}$passcmd $name $txt } else { {*}$failcmd $name $txt }
            return
        }
        lassign [dict get $known $name] cell issue
        if {$ok} {
            {*}$failcmd $name "passes now ($txt): a known limit of $cell (issue $issue) in tcl/limits.tcl, remove it there"
        } else {
            set m "$txt (known limit of $cell, issue $issue: tcl/limits.tcl, its datasheet)"
            if {$xfailcmd ne ""} { {*}$xfailcmd $name $m } else { puts "XFAIL $name: $m" }
        }
    }
    # Known limits of checks with PREFIX that never ran: FAIL each.
    proc unseen {prefix failcmd} {
        variable known; variable seen
        foreach n [dict keys $known $prefix*] {
            if {$n ni $seen} { {*}$failcmd $n "a known limit in tcl/limits.tcl whose check did not run" }
        }
    }
    # Cells whose known limits make their Liberty optimistic (dont_use).
    proc dont_use {} {
        variable known
        set out {}
        dict for {n v} $known {
            if {[lindex $v 3] eq "dont_use" && [lindex $v 0] ni $out} { lappend out [lindex $v 0] }
        }
        return $out
    }
    # Datasheet paragraph of CELL's known limits ("" if none).
    proc note {cell} {
        variable known
        set s ""
        dict for {n v} $known {
            lassign $v c issue what du
            if {$c eq $cell} { append s "- $n (issue $issue): $what[expr {$du eq "dont_use" ? "; dont_use in synthesis (flow/platform_cells.tcl)" : ""}].\n" }
        }
        if {$s eq ""} { return "" }
        return "Known limits (checks this cell fails, tcl/limits.tcl; the test run prints them as XFAIL):\n\n$s"
    }
}
