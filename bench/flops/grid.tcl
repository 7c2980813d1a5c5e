# HATSEL flip-flop PVT grid and Monte Carlo (issue 9), built on the decks
# and checks of bench/flops/flops.tcl (namespace flops).
#
#   tclsh bench/flops/grid.tcl CELL NETFILE ?-points all|ci|LIST? ?-drivers "ideal inv1"?
#        ?-mc N? ?-mcpoints "tt_3p30V_25C worst"? ?-jobs 3? ?-checks "function transp float"?
#
# A point is a PVT name process_voltage_temperature (tt_3p30V_25C,
# ss_3p00V_m40C; m40 = -40 C), the grid all 45 of mos_tt/ss/ff/sf/fs x
# 3.0/3.3/3.6 V x -40/25/125 C. At each point and for each D driver:
#   function  48 random bits at 50 MHz; D also toggles to random values
#             while CLK is high (after the hold window) and while CLK is low
#             (before the setup window); clock-to-Q of Q rising and falling
#             is measured on the captures that change Q (worst of each)
#   transp    flops::deck_transp (D toggling with CLK held high, then low)
#   float     flops::deck_float, all 8 static states CLK x D x Q, +-1 uA
#             (a series-stack node on no gate: state kept, level not decided)
# D drivers: ideal (a voltage source, D = VDD - DI) and inv1 (the extracted
# hs33_inv_1, build/ext/hs33_inv_1.spice, the weakest driver a placer may
# put on D); both replace the bench's own driver in `driver` below.
# Monte Carlo: the model section mos_<p>_mismatch at the point, one deck per
# sample with its own `.option seed` (ngspice draws the kit's agauss
# mismatch once per parse: `reset` would repeat the same sample).
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [file normalize [info script]]] flops.tcl]

namespace eval grid {
    variable procs {tt ss ff sf fs}
    variable volts {3.0 3.3 3.6}
    variable temps {-40 25 125}
    variable T 20.0      ;# ns, 50 MHz
    variable nbits 48

    proc name {p v t} {
        set vs [string map {. p} [format %.2f $v]]
        return [format "%s_%sV_%sC" $p $vs [expr {$t < 0 ? "m[expr {-$t}]" : $t}]]
    }
    proc points {{which all}} {
        variable procs; variable volts; variable temps
        switch -- $which {
            all { set ps $procs; set vs $volts; set ts $temps }
            ci  { set ps {sf fs}; set vs {3.0 3.6}; set ts {-40 125} }
            default {
                foreach p $which { flops::corner $p }
                return $which
            }
        }
        set out {}
        foreach p $ps { foreach v $vs { foreach t $ts { lappend out [name $p $v $t] } } }
        return $out
    }

    # The one place that decides what drives D: the bench's own driver
    # lines (XDP/XDN, D = !DI) become an ideal source or hs33_inv_1.
    proc driver {deck drv} {
        variable ::flops::root
        set rx {XDP n_d DI vdd vdd [^\n]*\nXDN n_d DI vss vss [^\n]*\n}
        switch -- $drv {
            ideal { set new "ED n_d 0 vdd DI 1\n" }
            inv1 {
                set f [file join $::flops::root build ext hs33_inv_1.spice]
                if {![file exists $f]} { error "hatsel: $f missing: run make cells extract first" }
                set new ".include $f\nXDRV DI n_d vdd vss hs33_inv_1\n"
            }
            default { error "hatsel: unknown D driver '$drv' (ideal or inv1)" }
        }
        if {![regsub $rx $deck $new deck]} { error "grid: the bench's D driver lines were not found" }
        return $deck
    }
    # Monte Carlo sample SEED: the point's model section with mismatch.
    proc mismatch {deck seed} {
        if {![regsub {(\.lib cornerMOShv\.lib mos_\w+_mismatch\n)} $deck "\\1.option seed=$seed\n" deck]} {
            error "grid: no mismatch section in the deck"
        }
        return $deck
    }

    # Random data with D toggling in both clock phases. CLK rises at
    # t_k = T(k+1); the bit for edge k is set at t_k - 0.2T; D toggles to
    # random values at t_k + 0.15T, + 0.3T (CLK high) and + 0.6T (CLK low).
    proc deck_random {cell netfile corner seed} {
        variable T; variable nbits
        lassign [flops::head $cell $netfile $corner "random T=${T}ns"] d net vdd
        expr {srand($seed)}
        set bits {}
        for {set k 0} {$k < $nbits} {incr k} { lappend bits [expr {rand() < 0.5 ? 0 : 1}] }
        set cch {}; set dch {}
        set lvl [lmap b $bits {expr {$b ? 0 : $vdd}}]   ;# DI = !D
        for {set k 0} {$k < $nbits} {incr k} {
            set tk [expr {$T * ($k + 1)}]
            lappend cch $tk 0 [expr {$tk + $T / 2.0}] $vdd
            if {$k > 0} { lappend dch [expr {$tk - 0.2 * $T}] [lindex $lvl $k] }
            foreach f {0.15 0.3 0.6} {
                lappend dch [expr {$tk + $f * $T}] [expr {rand() < 0.5 ? 0 : $vdd}]
            }
        }
        set tend [expr {$T * ($nbits + 1)}]
        append d "VCI CI 0 [flops::steps $vdd $cch]\nVDI DI 0 [flops::steps [lindex $lvl 0] $dch]\n"
        append d ".tran [expr {$T / 200.0}]n ${tend}n\n.control\nset noaskquit\nrun\n"
        set h [expr {$vdd / 2.0}]
        for {set k 1} {$k <= $nbits} {incr k} {
            set ts [expr {$T * ($k + 1) - 0.05 * $T}]
            append d "meas tran s$k find v(n_q) at=${ts}n\necho R s$k \$&s$k\n"
        }
        # clock-to-Q on every capture that changes Q (k >= 1)
        for {set k 1} {$k < $nbits} {incr k} {
            set b [lindex $bits $k]
            if {$b == [lindex $bits [expr {$k - 1}]]} continue
            set tk [expr {$T * ($k + 1)}]
            append d "meas tran tc$k when v(n_clk)=$h rise=1 td=[expr {$tk - 0.2 * $T}]n\n"
            append d "meas tran tq$k when v(n_q)=$h [expr {$b ? "rise" : "fall"}]=1 td=[expr {$tk - 0.2 * $T}]n\n"
            append d "let cq$k = tq$k - tc$k\necho R cq${b}_$k \$&cq$k\n"
        }
        append d "echo FLOPS_DONE\n.endc\n.end\n"
        return [list $d $bits $vdd]
    }
    # Worst clock-to-Q (ns) of Q rising and falling from a deck_random log.
    proc cq_of {log} {
        set r [flops::results $log cq]
        set w(1) 0; set w(0) 0
        dict for {k v} $r {
            if {[regexp {^cq([01])_} $k -> b] && [string is double -strict [lindex $v 0]]} {
                set w($b) [expr {max($w($b), [lindex $v 0] * 1e9)}]
            }
        }
        return [list $w(1) $w(0)]
    }

    # Decks of one point and driver: list of {job meta}.
    proc point_decks {cell net pt drv dir checks {seed ""}} {
        set out {}
        set tag [string map {/ _} "${pt}_$drv[expr {$seed eq "" ? "" : "_s$seed"}]"]
        set fix [list apply {{d drv seed} {
            set d [::grid::driver $d $drv]
            if {$seed ne ""} { set d [::grid::mismatch $d $seed] }
            return $d
        }}]
        if {"function" in $checks} {
            lassign [deck_random $cell $net $pt 4242] d bits vdd
            lappend out [list [flops::writedeck $dir fn_$tag.sp [{*}$fix $d $drv $seed]] [list function $bits $vdd]]
        }
        if {"transp" in $checks} {
            lassign [flops::deck_transp $cell $net $pt] d vdd
            lappend out [list [flops::writedeck $dir tr_$tag.sp [{*}$fix $d $drv $seed]] [list transp {} $vdd]]
        }
        if {"float" in $checks} {
            foreach st [flops::float_states] {
                lassign [flops::deck_float $cell $net $pt $st] d nodes vdd stack
                lappend out [list [flops::writedeck $dir fl[join $st ""]_$tag.sp [{*}$fix $d $drv $seed]] [list float [list $nodes $stack] $vdd $st]]
            }
        }
        return $out
    }
    # Verdict of one deck: {kind ok msg cq}
    proc judge {meta log what} {
        lassign $meta kind x vdd st
        set cq {}
        if {[catch {
            switch $kind {
                function {
                    lassign [flops::check_function $log $x $vdd $what] ok msg
                    set cq [cq_of $log]
                }
                transp { lassign [flops::check_transp $log $vdd $what] ok msg }
                float {
                    lassign [flops::check_float $log [lindex $x 0] $vdd $what [lindex $x 1]] ok cells
                    set bad {}
                    foreach {n c} $cells { if {[string match *!* $c]} { lappend bad "$n=$c" } }
                    set msg "CLK D Q=[join $st ""]: [expr {[llength $bad] ? $bad : "ok"}]"
                }
            }
        } err]} { set ok 0; set msg "error: [lindex [split $err \n] 0]" }
        return [list $kind $ok $msg $cq]
    }
}
source [file join [file dirname [file normalize [info script]]] gridrun.tcl]
