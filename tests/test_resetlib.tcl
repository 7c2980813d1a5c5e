# hs33_dfrbp_1 Liberty (tcl/charreset.tcl) against a different bench:
#   tclsh tests/test_resetlib.tcl
# The flop circuit bench's deck head (bench/flops/flops.tcl, RESET_B made a
# net by bench/flops/reset.tcl): CLK, D and RESET_B driven through hv
# inverters (not the characterizer's ideal ramps), 10 fF on Q and on Q_N,
# at tt. One transient: Q = 1 captured, RESET_B pulsed low (Q falls, Q_N
# rises), released, CLK captures D = 1 (Q_N falls), then D = 0 (Q_N rises).
# The 20-80 % slew of the driven input is measured at each edge and the
# table read there at 10 fF (bilinear, as a timer does): RESET_B->Q
# cell_fall, RESET_B->Q_N cell_rise, CLK->Q_N cell_fall and cell_rise must
# agree within 10 %. A copy with those tables doubled must fail. Limit
# guards (issue 28, resim::scale_guards): RESET_B->Q cell_fall's table
# scaled so the value read lands 1.1 x the stated delay limit
# (docs/char.md) past the bench's on each side (must FAIL) and 0.9 x inside
# (must PASS), judged by the same `within`.
# Liberty: $HATSEL_LIB if it holds the cell, else build/char/tt_3p30V_25C/
# hs33_dfrbp_1.lib (hatsel::char hs33_dfrbp_1 -corner tt), else lib/.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
# the limits table and guards (first: it sources tcl/hatsel.tcl)
source tests/resim.tcl
foreach f {bench/flops/flops.tcl bench/flops/reset.tcl tcl/liberty.tcl} { source $f }
set cell hs33_dfrbp_1
set tol 0.10
# the test's verdict: the table's value V within tol of the bench's SIM
proc within {v sim} { expr {abs(($v - $sim) / $sim) <= $::tol} }
set lib ""
set cands [list [file join [::hatsel::spice::builddir] char tt_3p30V_25C $cell.lib] lib/hs33_tt_3p30V_25C.lib]
if {[info exists ::env(HATSEL_LIB)] && $::env(HATSEL_LIB) ne ""} { set cands [linsert $cands 0 $::env(HATSEL_LIB)] }
foreach f $cands { if {[file readable $f] && [hatsel::lib::cell $f $cell] ne ""} { set lib $f; break } }
if {$lib eq ""} { puts "FAIL resetlib: no Liberty holding $cell (hatsel::char $cell -corner tt)"; exit 1 }
set ext [file join [::hatsel::spice::builddir] ext $cell.spice]
if {![file readable $ext]} { puts "FAIL resetlib: no $ext (make extract)"; exit 1 }

file mkdir [file join [::hatsel::spice::builddir] flops]
set rnet [file normalize [flops::reset_netlist $ext $cell [file join [::hatsel::spice::builddir] flops ${cell}_rb.spice] 0]]
lassign [flops::head $cell $rnet tt "reset arcs vs Liberty"] d net vdd
set vh [expr {$vdd / 2.0}]
append d "XRP n_reset_b RI vdd vdd sg13_hv_pmos w=0.945u l=0.45u ng=1\nXRN n_reset_b RI vss vss sg13_hv_nmos w=0.625u l=0.45u ng=1\n"
append d "CLN n_q_n 0 $flops::cload\n"
# CI, DI, RI: the inverters' inputs (CLK = !CI, D = !DI, RESET_B = !RI)
append d "VCI CI 0 [flops::pwl [list 0 $vdd 2 $vdd 2.1 0 4 0 4.1 $vdd 20 $vdd 20.1 0 24 0 24.1 $vdd 30 $vdd 30.1 0]]\n"
append d "VDI DI 0 [flops::pwl [list 0 0 22 0 22.1 $vdd]]\n"
append d "VRI RI 0 [flops::pwl [list 0 0 8 0 8.1 $vdd 14 $vdd 14.1 0]]\n"
append d ".tran 5p 36n\n.control\nset noaskquit\nrun\n"
# name -> {trigger node and edge, target node and edge, window start ns}
set ms {
    rq  {reset_b fall q fall 7}
    rqn {reset_b fall q_n rise 7}
    cnf {clk rise q_n fall 19}
    cnr {clk rise q_n rise 29}
}
dict for {nm m} $ms {
    lassign $m a ea b eb td
    lassign [expr {$ea eq "rise" ? {0.2 0.8} : {0.8 0.2}}] x y
    append d "meas tran $nm trig v(n_$a) val=$vh $ea=1 td=${td}n targ v(n_$b) val=$vh $eb=1 td=${td}n\n"
    append d "meas tran s_$nm trig v(n_$a) val=[expr {$x * $vdd}] $ea=1 td=${td}n targ v(n_$a) val=[expr {$y * $vdd}] $ea=1 td=${td}n\n"
    append d "echo R $nm \$&$nm\necho R s_$nm \$&s_$nm\n"
}
append d "echo FLOPS_DONE\n.endc\n.end\n"
set log [lindex [flops::run_decks [list [flops::writedeck [flops::rundir resetlib] $cell.sp $d]] 1] 0]
set r [flops::results $log $cell]

# A copy of the Liberty with every number of a values row doubled
set dmg [file join [::hatsel::spice::builddir] flops resetlib_damaged.lib]
set t [regsub -all -line {^(\s*)"([-0-9., ]+)"} [hatsel::spice::slurp $lib] {\1"[join [lmap x [split {\2} ,] {expr {2 * $x}}] ,]"}]
hatsel::spice::write_file $dmg [subst -nobackslashes -novariables $t]

set checks {rq {Q RESET_B cell_fall} rqn {Q_N RESET_B cell_rise} cnf {Q_N CLK cell_fall} cnr {Q_N CLK cell_rise}}
set nf 0
dict for {nm c} $checks {
    lassign $c pin rel table
    if {[catch {set sim [expr {[flops::val $r $nm] * 1e9}]; set sl [expr {[flops::val $r s_$nm] * 1e9}]} err]} {
        puts "FAIL resetlib_$nm: $err"; incr nf; continue
    }
    set v [hatsel::lib::arc $lib $cell $pin $rel $table $sl 0.01]
    set e [expr {($v - $sim) / $sim}]
    set msg [format "%s->%s %s at slew %.3f ns, 10 fF: bench %.4f ns, table %.4f ns (%+.1f %%)" $rel $pin $table $sl $sim $v [expr {100 * $e}]]
    if {[within $v $sim]} { puts "PASS resetlib_$nm ($msg)" } else { puts "FAIL resetlib_$nm: $msg"; incr nf }
    if {$nm eq "rq"} { incr nf [resim::scale_guards resetlib_delay [file dirname $dmg] $lib $cell $pin $rel $table $sl 0.01 $sim within] }
    set de [expr {([hatsel::lib::arc $dmg $cell $pin $rel $table $sl 0.01] - $sim) / $sim}]
    if {abs($de) > $tol} { puts [format "PASS resetlib_${nm}_damaged (doubled table caught: %+.1f %%)" [expr {100 * $de}]] } else {
        puts [format "FAIL resetlib_${nm}_damaged: the doubled table passed (%+.1f %%)" [expr {100 * $de}]]; incr nf
    }
}
exit [expr {$nf ? 1 : 0}]
