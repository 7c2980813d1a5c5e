# The flip-flop deck of tests/test_seq.tcl (sourced; uses tests/resim.tcl).
# One ngspice process per flop and corner; every instance of the extracted
# flop has its own sources, load (and supply, for leakage) in one transient:
#   cq      per table point: Q written 0 by a fast preset edge, D rises with
#           CLK low, CLK edge (slew from the table) -> Q rises; CLK falls, D
#           falls, next CLK edge -> Q falls; 8 ns of CLK low before each
#           measured edge. Also the CLK and D input charges (D moved while
#           CLK is low).
#   con     per constraint table point and D edge: a reference capture (D
#           5 ns clear of the edge) and two trials at the Liberty's value
#           plus and minus the margin; load 0.01 pF.
#   leak    per Liberty when-state (CLK, D, Q): Q written by an edge, then
#           CLK and D set; I(VDD) of its own supply read after 10 ms (a
#           second, long transient with Gear integration).
# Criterion of a capture (the Liberty's setup/hold definition, docs/char.md):
# Q ends within 10 % of the captured value's rail and its clock-to-Q (CLK
# 50 % -> Q 50 %) is at most 1.10 x the reference capture's. The check
# allows 2 points of push-out either side (the trial past the value passes
# at <= 12 %, the one short of it fails or is pushed out >= 8 %): the
# reference clock-to-Q of hs33_dff17 depends on how long CLK was low, and
# where the push-out grows slowly a 1 % change of it moves the boundary by
# tens of ps.
namespace eval seqb {
    # the preset: a fast CLK pulse with D low, high for 6 ns (a 2 ns pulse
    # did not write Q of hs33_dff17 through 0.15 pF from the solver's
    # operating point: its clock-to-Q there is over 3 ns)
    variable presets {2.5e-9 8.5e-9}; variable t_low 8.5e-9; variable fast 0.02e-9
    variable low_phase 8e-9; variable con_load 0.01; variable sep_ref 5e-9
    # quiet time before a measured D edge: a pin's capacitance is taken in
    # a settled state (docs/char.md). 2 ns after a CLK fall hs33_lrff19's
    # master node at ss is still moving, and its D rise drew 0.035 pF
    # there against 0.052 pF settled (the characterizer's and
    # tests/test_power.tcl's value)
    variable dquiet 8e-9
}
proc seqb::win {T load} { expr {2 * $T + 4e-9 + 40e3 * $load * 1e-12} }
# PWL text of a source from a list of {time value} corners
proc seqb::src {name node pts} {
    return "$name $node 0 pwl([join [lmap p $pts {format "%s %s" [resim::g [lindex $p 0]] [resim::g [lindex $p 1]]}] { }])\n"
}
# a ramp from A to B whose 50 % point is at T50, over R: two corners
proc seqb::ramp {t50 r a b} { list [list [expr {$t50 - $r / 2.0}] $a] [list [expr {$t50 + $r / 2.0}] $b] }

# Instance K's connections: CLK, D, Q on c<k> d<k> q<k>; a clear pin at
# VDD (at 0 where the leakage state STATE has it low), Q_N on qn<k>
proc seqb::conn {pins k {state ""}} {
    set c [dict create [dict get $pins clk] c$k [dict get $pins d] d$k [dict get $pins q] q$k]
    if {[dict exists $pins qn]} { dict set c [dict get $pins qn] qn$k }
    if {[dict exists $pins rb]} {
        set rb [dict get $pins rb]
        dict set c $rb [expr {[dict exists $state $rb] && ![dict get $state $rb] ? 0 : "vdd"}]
    }
    return $c
}
# Returns {timing_deck leakage_deck items}; PINS: dict clk d q names; CI the corner.
proc seqb::deck {lib cell pins ci cqtab contabs leakstates} {
    variable presets; variable t_low; variable fast; variable sep_ref
    set V [dict get $ci vdd]; set r [expr {1.0 / ([dict get $ci hi] - [dict get $ci lo])}]
    set vh [resim::g [expr {$V * [dict get $ci in]}]]; set vo [resim::g [expr {$V * [dict get $ci out]}]]
    set vlo [resim::g [expr {$V * [dict get $ci lo]}]]; set vhi [resim::g [expr {$V * [dict get $ci hi]}]]
    set ck [dict get $pins clk]; set dp [dict get $pins d]; set qp [dict get $pins q]
    set body ""; set ctl ""; set items {}; set k 0; set tend 0
    set qbody ""; set qctl ""; set qend 0
    set pre [list [list 0 0]]
    foreach {a b} $presets { lappend pre {*}[ramp $a $fast 0 $V] {*}[ramp $b $fast $V 0] }
    # ---- clock-to-Q (and, at the interior point, the pin charges) --------
    foreach pt [resim::points $cqtab] {
        lassign $pt tag slew load
        incr k
        set T [expr {$slew * $r * 1e-9}]; set W [win $T $load]
        set ev [cq_events $k $T $W [expr {$tag eq "interior"}] $vh $vo $vlo $vhi $V]
        lassign $ev cpts dpts mc end
        set qend [expr {max($qend, $end)}]
        append qbody [src vc$k c$k [concat $pre $cpts]] [src vd$k d$k [concat [list [list 0 0]] $dpts]]
        append qbody [resim::inst f$k $cell [conn $pins $k]] \n "cl$k q$k 0 [resim::g [expr {$load * 1e-12}]]\n"
        append qctl $mc
        lappend items [dict create kind cq k $k tag $tag slew $slew load $load]
    }
    # ---- setup and hold -----------------------------------------------------
    # CLK's 50 % point after 8 ns low, as for the clock-to-Q captures; one
    # reference capture per captured value and CLK slew (D 5 ns clear)
    set refs [dict create]
    foreach {kind e tab} $contabs {
        # the value captured: setup rise: D rises s before CLK, 1 captured;
        # hold rise: D rises h after CLK, 0 captured
        set cap [expr {($kind eq "setup") == ($e eq "rise") ? 1 : 0}]
        foreach pt [resim::points $tab] {
            lassign $pt tag dslew cslew
            set v [resim::at $tab $dslew $cslew]
            set m [margin $v]
            set trials [list plus [expr {($v + $m) * 1e-9}] minus [expr {($v - $m) * 1e-9}]]
            if {![dict exists $refs $cap,$cslew]} { set trials [concat [list ref $sep_ref] $trials] }
            foreach {trial sep} $trials {
                incr k
                lassign [con_inst $cell $pins $ci $kind $cap $dslew $cslew $trial $sep $k] b c end
                append body $b; append ctl $c; set tend [expr {max($tend, $end)}]
                if {$trial eq "ref"} {
                    dict set refs $cap,$cslew $k
                } else {
                    lappend items [dict create kind $kind e $e k $k tag $tag trial $trial cap $cap dslew $dslew cslew $cslew value $v margin $m ref [dict get $refs $cap,$cslew]]
                }
            }
        }
    }
    set lbody ""
    # ---- leakage ------------------------------------------------------------
    foreach s $leakstates {
        incr k
        lassign [list [dict get $s $ck] [dict get $s $dp] [dict get $s $qp]] c d q
        set qv [expr {$q ? $V : 0}]; set dv [expr {$d ? $V : 0}]
        set cpts [lrange $pre 0 end-2]
        if {!$c} { set cpts $pre }
        append lbody [src vc$k c$k $cpts] [src vd$k d$k [concat [list [list 0 $qv]] [ramp [expr {$t_low + 1.5e-9}] $fast $qv $dv]]]
        append lbody "vsl$k vl$k 0 [resim::g $V]\n" [resim::inst f$k $cell [dict merge [conn $pins $k $s] [dict create VDD vl$k]]] \n
        lappend items [dict create kind leak k $k state $s]
    }
    # the decks: clock-to-Q and pin charges (the re-simulation's step
    # control: a Q edge of tens of ps under a 2.5 ns CLK ramp), setup and
    # hold (40 ps, ngspice's default trtol: a capture or not, bracketed by
    # max(10 %, 10 ps); with trtol 0.1 their long transient of many
    # instances cost 20 times the CPU), and leakage (a long transient,
    # Gear, steps up to 100 us, I(VDD) of each state's supply after 10 ms)
    set q [resim::head [list $cell] $ci "$cell clock-to-Q at [dict get $ci model]"]
    append q $qbody ".control\nset num_threads=1\noption noinit\n[resim::stepopt]tran 40p [resim::g $qend] 0 40p\n$qctl.endc\n.end\n"
    set d [resim::head [list $cell] $ci "$cell setup and hold at [dict get $ci model]"]
    append d $body ".control\nset num_threads=1\noption noinit\ntran 40p [resim::g $tend] 0 40p\n$ctl.endc\n.end\n"
    set l [resim::head [list $cell] $ci "$cell leakage at [dict get $ci model]"]
    append l $lbody ".control\nset num_threads=1\noption noinit\noption method=gear\ntran 1n 10m 0 100u\n"
    foreach it $items {
        if {[dict get $it kind] ne "leak"} continue
        set k [dict get $it k]
        append l "meas tran lk_$k find i(vsl$k) at=10m\nmeas tran lq_$k find v(q$k) at=10m\n"
    }
    append l ".endc\n.end\n"
    return [list [list $q $d] $l $items]

}
# Instance K of the setup and hold deck (KIND setup/hold, CAP the value
# captured, slews DSLEW/CSLEW in ns as the table's): the preset captured the
# opposite value; CLK's 50 % point after 8 ns low; D's edge SEP (s) before
# it (setup) or after it (hold), or, TRIAL ref, 5 ns clear (the reference
# capture). Also the guards of tests/seq_limits.tcl build their trials with
# it. Returns {netlist measures end_time}.
proc seqb::con_inst {cell pins ci kind cap dslew cslew trial sep k} {
    variable presets; variable t_low; variable fast; variable low_phase; variable con_load; variable sep_ref
    set V [dict get $ci vdd]; set r [expr {1.0 / ([dict get $ci hi] - [dict get $ci lo])}]
    set vh [resim::g [expr {$V * [dict get $ci in]}]]; set vo [resim::g [expr {$V * [dict get $ci out]}]]
    set pre [list [list 0 0]]
    foreach {a b} $presets { lappend pre {*}[ramp $a $fast 0 $V] {*}[ramp $b $fast $V 0] }
    set pv [expr {$cap ? 0 : $V}]; set cv [expr {$cap ? $V : 0}]
    set Td [expr {$dslew * $r * 1e-9}]; set Tc [expr {$cslew * $r * 1e-9}]
    set W [win $Tc $con_load]
    set tC [expr {$t_low + $low_phase + $Tc / 2}]
    set dpts [list [list 0 $pv]]
    if {$trial eq "ref"} {
        lappend dpts {*}[ramp [expr {$tC - $sep_ref}] $fast $pv $cv]
    } elseif {$kind eq "setup"} {
        lappend dpts {*}[ramp [expr {$tC - $sep}] $Td $pv $cv]
    } else {
        # hold: D at the captured value 5 ns before it leaves
        # again SEP after the edge (after the preset at least)
        set ta [expr {max($t_low + 0.5e-9, min($tC - $sep_ref, $tC + $sep - $Td / 2 - $sep_ref))}]
        lappend dpts {*}[ramp $ta $fast $pv $cv] {*}[ramp [expr {$tC + $sep}] $Td $cv $pv]
    }
    set body [src vc$k c$k [concat $pre [ramp $tC $Tc 0 $V]]]
    append body [src vd$k d$k $dpts]
    append body [resim::inst f$k $cell [conn $pins $k]] \n "cl$k q$k 0 [resim::g [expr {$con_load * 1e-12}]]\n"
    set oe [expr {$cap ? "rise" : "fall"}]
    set t0 [expr {$tC - $Tc}]
    set ctl "meas tran cq_$k trig v(c$k) val=$vh rise=1 td=[resim::g $t0] targ v(q$k) val=$vo $oe=1 td=[resim::g $t0]\n"
    append ctl "meas tran qe_$k find v(q$k) at=[resim::g [expr {$tC + $Tc + $W}]]\n"
    return [list $body $ctl [expr {$tC + $Tc + $W + $sep_ref + $Td}]]
}
# The CLK and D corners (after the preset) and the measures of a cq
# instance K: Q 0 -> 1 captured (cqr, slr), Q 1 -> 0 (cqf, slf), each after
# 8 ns of CLK low. With CAPS, the input charges around it: CLK rise/fall with
# D = Q = 0 and with D = Q = 1 (edges that do not change Q), D rise/fall
# with Q = 0 and with Q = 1 (CLK low). Returns {clk d measures end}.
proc seqb::cq_events {k T W caps vh vo vlo vhi V} {
    variable t_low; variable low_phase; variable ev
    set ev [dict create k $k T $T W $W V $V cp {} dp {} mc "" cur [expr {$t_low + 1e-9}] lastfall $t_low d 0]
    # D settles right after a CLK fall, 8 ns before the capturing edge; the
    # charges are measured in earlier low phases, each closed by a pulse
    # that does not change Q (D = Q)
    if {$caps} { ev_pulse r0 f0; ev_dmove qdr0 1; ev_dmove qdf0 0; ev_pulse "" "" }
    ev_dmove "" 1
    ev_capture r rise $vh $vo $vlo $vhi
    ev_pulse "" [expr {$caps ? "f1" : ""}]
    if {$caps} { ev_pulse r1 f1b; ev_dmove qdf1 0; ev_dmove qdr1 1; ev_pulse "" "" }
    ev_dmove "" 0
    ev_capture f fall $vh $vo $vhi $vlo
    ev_pulse "" [expr {$caps ? "f0b" : ""}]
    return [list [dict get $ev cp] [dict get $ev dp] [dict get $ev mc] [expr {[dict get $ev cur] + 1e-9}]]
}
proc seqb::ev_meas {what src from to} {
    variable ev
    dict append ev mc "meas tran ${what}_[dict get $ev k] integ i($src[dict get $ev k]) from=[resim::g $from] to=[resim::g $to]\n"
}
# a CLK pulse from the cursor: rise (charge RTAG), high W, fall (FTAG)
proc seqb::ev_pulse {rtag ftag} {
    variable ev
    dict with ev {
        lappend cp {*}[ramp [expr {$cur + $T / 2}] $T 0 $V] {*}[ramp [expr {$cur + $W + $T / 2}] $T $V 0]
        set c0 $cur; set lastfall [expr {$cur + $W + $T}]; set cur [expr {$cur + $W + $T + 2e-9}]
    }
    if {$rtag ne ""} { ev_meas qck$rtag vc $c0 [expr {$c0 + [dict get $ev W]}] }
    if {$ftag ne ""} { ev_meas qck$ftag vc [expr {$c0 + [dict get $ev W]}] [dict get $ev cur] }
}
# D to value TO from the cursor (charge TAG, over the point's slew; no
# TAG: a fast edge)
proc seqb::ev_dmove {tag to} {
    variable ev; variable fast; variable dquiet
    set R [expr {$tag eq "" ? $fast : [dict get $ev T]}]
    set gap [expr {$tag eq "" ? 0.1e-9 : 2e-9}]
    if {$tag ne ""} { dict set ev cur [expr {[dict get $ev cur] + $dquiet}] }
    dict with ev {
        lappend dp {*}[ramp [expr {$cur + $R / 2}] $R [expr {$d * $V}] [expr {$to * $V}]]
        set c0 $cur; set d $to; set cur [expr {$cur + $R + $gap}]
    }
    if {$tag ne ""} { ev_meas $tag vd $c0 [dict get $ev cur] }
}
# the cursor moved to 8 ns of CLK low; the next pulse's rise is measured
proc seqb::ev_capture {e oe vh vo a b} {
    variable ev; variable low_phase
    dict set ev cur [expr {max([dict get $ev cur], [dict get $ev lastfall] + $low_phase)}]
    set t0 [resim::g [expr {[dict get $ev cur] - 1e-12}]]; set k [dict get $ev k]
    dict append ev mc "meas tran cq${e}_$k trig v(c$k) val=$vh rise=1 td=$t0 targ v(q$k) val=$vo $oe=1 td=$t0\n"
    dict append ev mc "meas tran sl${e}_$k trig v(q$k) val=$a $oe=1 td=$t0 targ v(q$k) val=$b $oe=1 td=$t0\n"
}
# The bench's own clock phases and loads against CELL's limits in LIB (a
# user's tool reads them there too): the preset's high phase and the 8 ns
# low phases at least min_pulse_width_high / _low, the constraint load at
# most Q's max_capacitance (a weak output's axis may end low: hs33_tcff21).
# The clock-to-Q loads are the table's own. -> {ok message}
proc seqb::limits {lib cell pins} {
    variable presets; variable low_phase; variable con_load
    set p [resim::pins $lib $cell]
    set ck [dict get $p [dict get $pins clk]]
    set hi [hatsel::lib::attr $ck min_pulse_width_high]; set lo [hatsel::lib::attr $ck min_pulse_width_low]
    set mc [hatsel::lib::attr [dict get $p [dict get $pins q]] max_capacitance]
    set ph [expr {([lindex $presets 1] - [lindex $presets 0]) * 1e9}]
    set msg [format "preset high %.2f ns vs min_pulse_width_high %s, low %.2f ns vs min_pulse_width_low %s, constraint load %.4f pF vs max_capacitance %s" \
        $ph $hi [expr {$low_phase * 1e9}] $lo $con_load $mc]
    foreach v [list $hi $lo $mc] { if {![string is double -strict $v]} { return [list 0 "$msg: a limit missing"] } }
    return [list [expr {$ph >= $hi && $low_phase * 1e9 >= $lo && $con_load <= $mc}] $msg]
}
# margin of a constraint check: 10 % of the value or 10 ps, the larger
proc seqb::margin {v} { expr {max(0.10 * abs($v), 0.010)} }
