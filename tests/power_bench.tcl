# The benches of tests/test_power.tcl (sourced; uses tests/resim.tcl):
# internal energy, pin charge, pulse widths and recovery/removal of the
# cells of a Liberty, measured by definitions of docs/char.md, nothing of
# the characterizer's. Every point is an instance of the extracted cell
# with its own VDD and VSS sources (0 V for VSS), ramps and load; a
# timeline (pw::start, edge, go, wait, window, preset) writes its sources
# and the windows whose charges are integrated; pw::emit places it,
# pw::decks writes the decks. The charge of an edge that has not finished
# at its window's end is completed from the load's voltage (C x the swing
# still missing: hs33_nor3_1's rise into 0.15 pF at ss read 0.04537 pJ
# over 28 ns, 0.04544 over 68 ns). Steps: tmax 200 ps, trtol 0.25 (against
# 5 ps and ngspice's default trtol, every cell at ss: energies within
# 0.7 %, or 2.5e-4 pJ).
namespace eval pw {
    # fast edges (20-80 %, s) of the presets; a preset pulse's high phase
    # (a 2 ns pulse did not write hs33_dff17's Q through 0.15 pF from the
    # operating point); the clock's low phase before a capture
    variable fast 0.02e-9; variable hold 6e-9; variable low 8e-9
    # the quiet time before a pin's measured edge, so that the previous
    # edge has settled (the low phase of the captures): at ss, hs33_dlhq_1's
    # D fall energy 2 / 8 / 20 ns after GATE fell: 0.00309 / 0.00296 /
    # 0.00294 pJ; hs33_lrff19's CLK fall energy after 2.1 / 6 / 12 ns high:
    # 0.0157 / 0.0027 / 0.0021 pJ; hs33_dff17's least CLK fall charge after
    # 8 / 20 ns high: 5.54 / 5.10 fF (a node that floats drifts)
    variable quiet 8e-9
    # a pin's capacitance is the charge of its ramp and the 2 ns after it,
    # what loads the driver's edge; the charge a pin feeding a pass device
    # draws later (hs33_lrff19's D: 0.035 pF within 2 ns at ss, 0.052 pF
    # within 10 ns) is in its energy window, not in its capacitance
    # (docs/char.md)
    variable cwin 2e-9
    # pulse-width and constraint benches: slew (20-80 %) and Q load
    variable pw_slew 0.06e-9; variable pw_load 0.01
    # the push-out criterion and the characterizer's constraint grid (s)
    variable pushout 0.10; variable grid 2e-12
    # Q_N's arcs are the difference of two edges' energies (Q_N's less
    # Q's), each of which the characterizer states to 0.2 % (docs/char.md,
    # step control): such an entry is resolved to 0.2 % of the energy
    # subtracted, its floor (hs33_dfrbp_1: 0.0007-0.0009 pJ of 0.35-0.45
    # pJ at ss, 0.0011-0.0022 pJ at ff; its Q_N entries are -0.008 to
    # 0.007 pJ)
    variable eacc 0.002
    variable insts {}; variable k 0; variable grp ""
}

# ---- the timeline of one instance -------------------------------------------
# tl: dict t (cursor, s), V, R (20-80 -> full ramp), lv (pin -> 0/1),
# src (pin -> {t v} corners), win ({tag from to pin out}).
proc pw::start {ci levels} {
    variable tl
    set V [dict get $ci vdd]
    set tl [dict create t 0.3e-9 V $V R [expr {1.0 / ([dict get $ci hi] - [dict get $ci lo])}] lv $levels src {} win {}]
    dict for {p v} $levels { dict set tl src $p [list [list 0 [expr {$v * $V}]]] }
}
# PIN ramps to TO (0/1) from the cursor over SLEW (20-80 %, s); the cursor
# stays. Returns the ramp's full time.
proc pw::edge {pin to slew} {
    variable tl
    set R [expr {$slew * [dict get $tl R]}]; set V [dict get $tl V]; set t [dict get $tl t]
    dict set tl src $pin [concat [dict get $tl src $pin] [list [list $t [expr {[dict get $tl lv $pin] * $V}]] [list [expr {$t + $R}] [expr {$to * $V}]]]]
    dict set tl lv $pin $to
    return $R
}
proc pw::wait {dt} { variable tl; dict set tl t [expr {[dict get $tl t] + $dt}] }
proc pw::now {} { variable tl; dict get $tl t }
# a fast edge, then DT
proc pw::go {pin to dt} { variable fast; wait [expr {[edge $pin $to $fast] + $dt}] }
# a measured edge: PIN to TO over SLEW, window TAG from its start for W;
# the charge of PIN's source and OUT's voltage are measured too
proc pw::window {tag pin to slew W {out ""}} {
    variable tl; variable cwin
    set t [now]
    set R [edge $pin $to $slew]
    dict lappend tl win [list $tag $t [expr {$t + $W}] $pin $out [expr {$t + min($W, $R + $cwin)}]]
    wait $W
}
# the preset: a fast pulse of PIN, high for hold (left high with KEEP)
proc pw::preset {pin {keep 0}} {
    variable hold
    go $pin 1 $hold
    if {!$keep} { go $pin 0 0.1e-9 }
}

# ---- one instance in the deck ------------------------------------------------
# The timeline's sources drive their pins; TIE pins sit on the common
# rails (vdd / 0: their charge is not the cell's), LOAD pins (pF) are
# loaded, other pins open. Own supply pd<k> and ground ps<k>.
proc pw::emit {cell tie load} {
    variable tl; variable k; variable insts; variable grp
    set body ""; set ctl ""
    incr k
    set V [dict get $tl V]
    append body "vdd$k pd$k 0 [resim::g $V]\nvss$k ps$k 0 0\n"
    set conn [dict create VDD pd$k VSS ps$k]
    foreach p [resim::ports $cell] {
        if {$p in {VDD VSS}} continue
        set n [string tolower n${k}_$p]
        if {[dict exists $tl src $p]} {
            append body "vi${k}_$p $n 0 pwl([join [lmap c [dict get $tl src $p] {format "%s %s" [resim::g [lindex $c 0]] [resim::g [lindex $c 1]]}] { }])\n"
        } elseif {[dict exists $tie $p]} {
            set n [expr {[dict get $tie $p] ? "vdd" : 0}]
        } elseif {[dict exists $load $p] && [dict get $load $p] > 0} {
            append body "cl${k}_$p $n 0 [resim::g [expr {[dict get $load $p] * 1e-12}]]\n"
        }
        dict set conn $p $n
    }
    append body [resim::inst p$k $cell $conn] \n
    foreach w [dict get $tl win] {
        lassign $w tag a b pin out c
        set f [resim::g $a]; set e [resim::g $b]
        append ctl "meas tran qd_${k}_$tag integ i(vdd$k) from=$f to=$e\nmeas tran qs_${k}_$tag integ i(vss$k) from=$f to=$e\n"
        append ctl "meas tran qi_${k}_$tag integ i(vi${k}_$pin) from=$f to=[resim::g $c]\n"
        if {$out ne ""} {
            set n [string tolower n${k}_$out]
            append ctl "meas tran va_${k}_$tag find v($n) at=$f\nmeas tran vb_${k}_$tag find v($n) at=$e\n"
        }
    }
    lappend insts [list [expr {$grp eq "" ? "i$k" : $grp}] $body $ctl [now]]
    return $k
}
# Window TAG of instance K in the values V: dict e (pJ: VDD x (charge from
# VDD + into VSS)/2, less the load's C V dV / 2 with C pF), dv (V, the
# output's swing), cin (pF: the driven pin's charge / VDD)
proc pw::res {v k tag V {C 0}} {
    foreach m {qd qs qi} { if {![dict exists $v ${m}_${k}_$tag]} { error "no measure ${m}_${k}_$tag" } }
    set dv 0.0
    if {[dict exists $v va_${k}_$tag]} { set dv [expr {[dict get $v vb_${k}_$tag] - [dict get $v va_${k}_$tag]}] }
    set e [expr {$V * (-[dict get $v qd_${k}_$tag] + [dict get $v qs_${k}_$tag]) / 2.0 * 1e12 - $C * $V * abs($dv) / 2.0}]
    return [dict create e $e dv $dv cin [expr {abs([dict get $v qi_${k}_$tag]) / $V * 1e12}]]
}
# The decks of the instances emitted since the last call, one a group
# (pw::grp when they were emitted, else each instance alone): instances
# whose edges do not coincide share no transient (each one's small steps
# would be every other's; an ngspice start costs 0.1 s), those whose
# energies are subtracted share one (their step errors cancel). -> list
# of {name text}
proc pw::decks {cell ci name {step {200p 0.25}}} {
    variable insts
    set by [dict create]
    foreach x $insts { dict lappend by [lindex $x 0] [lrange $x 1 end] }
    set out {}
    dict for {g xs} $by {
        set body ""; set ctl ""; set tend 0
        foreach x $xs {
            lassign $x b c t
            append body $b; append ctl $c; set tend [expr {max($tend, $t)}]
        }
        set d [resim::head [list $cell] $ci "$cell $name $g at [dict get $ci model]"]
        lassign $step tmax trtol
        append d ".options trtol=$trtol\n" $body ".control\nset num_threads=1\noption noinit\ntran 2p [resim::g [expr {$tend + 1e-9}]] 0 $tmax\n$ctl.endc\n.end\n"
        lappend out [list ${name}_$g $d]
    }
    set insts {}
    return $out
}
# more measures of the instance emitted last
proc pw::more {text} { variable insts; lset insts end 2 "[lindex $insts end 2]$text" }

# ---- table points ----------------------------------------------------------------
# {tag i j} of a 2-D table {i1 i2 v}: corner (last, last), middle (n/2 on
# both axes), slow (last slew, first load)
proc pw::points {tab} {
    lassign $tab i1 i2
    set a [expr {[llength $i1] - 1}]; set b [expr {[llength $i2] - 1}]
    return [list [list corner $a $b] [list middle [expr {[llength $i1] / 2}] [expr {[llength $i2] / 2}]] [list slow $a 0]]
}
proc pw::val {tab i j} { lassign $tab i1 i2 v; lindex $v [expr {$i * [llength $i2] + $j}] }
# the settling allowance of an output loaded with LOAD of at most MAXLOAD
# pF (s): 4 ns and 20 ns at the table's largest load
proc pw::settle {load maxload} { expr {4e-9 + 20e-9 * $load / $maxload} }

# ---- the Liberty: a group's tables and a cell's roles ------------------------
proc pw::ptab {g name} { resim::table $g $name }
# Roles of a clocked cell: dict kind ck d q qn rb (from its ff, latch or
# statetable group); "" for a cell without one
proc pw::roles {lib cell} {
    set body [hatsel::lib::cell $lib $cell]
    set pins [resim::pins $lib $cell]
    set r [dict create ck "" d "" q "" qn "" rb ""]
    set ff [lindex [hatsel::lib::groups $body ff] 0]; set la [lindex [hatsel::lib::groups $body latch] 0]
    if {$ff ne ""} {
        dict set r kind ff; dict set r ck [hatsel::lib::attr $ff clocked_on]; dict set r d [hatsel::lib::attr $ff next_state]
        dict set r rb [string trim [hatsel::lib::attr $ff clear] "!' "]
    } elseif {$la ne ""} {
        dict set r kind latch; dict set r ck [hatsel::lib::attr $la enable]; dict set r d [hatsel::lib::attr $la data_in]
    } elseif {[llength [hatsel::lib::groups $body statetable]]} {
        dict set r kind icg
        dict for {p g} $pins {
            foreach {a role} {clock_gate_clock_pin ck clock_gate_enable_pin d clock_gate_out_pin q} {
                if {[hatsel::lib::attr $g $a] eq "true"} { dict set r $role $p }
            }
        }
    } else { return "" }
    dict for {p g} $pins {
        switch -- [hatsel::lib::attr $g function] { IQ { dict set r q $p } IQN { dict set r qn $p } }
    }
    foreach x {ck d q} { if {[dict get $r $x] eq "" || ![dict exists $pins [dict get $r $x]]} { error "$cell: no $x pin found in its [dict get $r kind] group" } }
    return $r
}

# ---- arcs through the cell (combinational, and the transparent arcs of
# the latch and the clock gate) ---------------------------------------------
# Instances of the internal_power group G of output O (input IN rises,
# window r, then falls, window f; side inputs on the rails as in a state of
# STS) at the table's points. -> items
proc pw::arc_items {cell ci o g sts} {
    set in [hatsel::lib::attr $g related_pin]; set w [hatsel::lib::attr $g when]
    set rt [ptab $g rise_power]; set ft [ptab $g fall_power]
    if {$rt eq "" || $ft eq ""} { error "$o <- $in: no rise_power or fall_power table" }
    lassign $rt i1 i2
    set items {}
    foreach pt [points $rt] {
        lassign $pt tag i j
        set slew [expr {[lindex $i1 $i] * 1e-9}]; set load [lindex $i2 $j]
        # the instances of one point (every input, state) in one transient:
        # their edges coincide
        set ::pw::grp $tag
        foreach s $sts {
            start $ci [dict create $in 0]
            set W [expr {$slew * [dict get $::pw::tl R] + [settle $load [lindex $i2 end]]}]
            window r $in 1 $slew $W $o
            window f $in 0 $slew $W $o
            set k [emit $cell $s [dict create $o $load]]
            lappend items [dict create what through key "$o|$in|$w" k $k tag $tag slew [lindex $i1 $i] load $load state $s rt $rt ft $ft]
        }
    }
    set ::pw::grp ""
    return $items
}
# The states an internal_power group G of output O stands for: its when,
# else every assignment of the other inputs INS where IN toggles FN
proc pw::arc_states {g ins fn} {
    set w [hatsel::lib::attr $g when]
    if {$w ne ""} { return [list [resim::when_state $w]] }
    set in [hatsel::lib::attr $g related_pin]
    set sts {}
    foreach s [resim::states [lsearch -all -inline -not -exact $ins $in]] {
        if {[resim::evalfn $fn [dict merge $s [list $in 0]]] != [resim::evalfn $fn [dict merge $s [list $in 1]]]} { lappend sts $s }
    }
    if {![llength $sts]} { error "$in: no side-input state toggles \"$fn\"" }
    return $sts
}
# ---- combinational cells ------------------------------------------------------
proc pw::comb_jobs {lib cell ci} {
    set pins [resim::pins $lib $cell]
    set ins [lmap p [dict keys $pins] {expr {[hatsel::lib::attr [dict get $pins $p] direction] eq "input" ? $p : [continue]}}]
    set items {}
    dict for {o pg} $pins {
        if {[hatsel::lib::attr $pg direction] ne "output"} continue
        set fn [hatsel::lib::attr $pg function]
        foreach g [hatsel::lib::groups $pg internal_power] {
            lappend items {*}[arc_items $cell $ci $o $g [arc_states $g $ins $fn]]
        }
    }
    return [list [decks $cell $ci arcs] $items]
}
# ---- clocked cells: flops, the latch, the clock gate -------------------------
# Roles R (pw::roles: ck d q qn rb). Decks: pins (the clock, data and
# RESET_B pins at every slew of their tables), arcs (clock-to-Q, Q_N and
# RESET_B arcs at the table points; the transparent arc of the latch or the
# clock gate), limits (pulse widths, recovery/removal). A pin not driven
# sits on a rail: RESET_B inactive (1), D = 1 in the RESET_B benches.
# Q's table of its clock arc (its loads: settling, the lightest load)
proc pw::qtab {pins r} {
    foreach g [hatsel::lib::groups [dict get $pins [dict get $r q]] internal_power] {
        if {[hatsel::lib::attr $g related_pin] eq [dict get $r ck]} { return [ptab $g rise_power] }
    }
    error "no internal_power of [dict get $r q] related to [dict get $r ck]"
}
proc pw::pick {r args} { lmap a $args {dict get $r $a} }
proc pw::tie {r} { expr {[dict get $r rb] ne "" ? [dict create [dict get $r rb] 1] : {}} }

# ---- instances ---------------------------------------------------------------
# The clock and data pins at SLEW (s), windows W, Q loaded with L: the
# clock's edges f0 r0 (D = Q = 0), the data's dr0 df0 (clock low, Q = 0),
# then, 1 captured, f1 r1 (D = Q = 1; a clock gate's pin: GATE = 0, f0 r0
# only) and df1 dr1 (Q = 1); each after the quiet time
proc pw::i_pins {cell ci r slew W L} {
    variable quiet
    lassign [pick $r ck d q] ck d q
    start $ci [dict create $ck 0 $d 0]
    go $ck 1 $quiet
    window f0 $ck 0 $slew $W; window r0 $ck 1 $slew $W
    go $ck 0 $quiet
    window dr0 $d 1 $slew $W; window df0 $d 0 $slew $W
    go $d 1 1e-9; go $ck 1 $quiet
    window f1 $ck 0 $slew $W; window r1 $ck 1 $slew $W
    go $ck 0 $quiet
    window df1 $d 0 $slew $W; window dr1 $d 1 $slew $W
    emit $cell [tie $r] [dict create $q $L]
}
# Clock-to-OUT at SLEW into LOAD (OUT is Q or Q_N, the other open): Q = 0
# preset, D = 1, after the low phase the edge c1 (Q rises); the clock falls,
# D = 0, after the low phase the edge c2 (Q falls)
proc pw::i_cq {cell ci r slew W L out} {
    lassign [pick $r ck d] ck d
    start $ci [dict create $ck 0 $d 0]
    preset $ck; go $d 1 [expr {$::pw::low - 0.1e-9}]
    window c1 $ck 1 $slew $W $out
    go $ck 0 0.1e-9; go $d 0 [expr {$::pw::low - 0.1e-9}]
    window c2 $ck 1 $slew $W $out
    emit $cell [tie $r] [dict create $out $L]
}
# RESET_B at SLEW, OUT loaded: Q = 1 preset (D = 1), clock low; e1 RESET_B
# falls (Q falls, Q_N rises), e2 rises, e3 falls (Q already 0)
proc pw::i_rb {cell ci r slew W L out} {
    lassign [pick $r ck d rb] ck d rb
    start $ci [dict create $ck 0 $rb 1]
    preset $ck; wait $::pw::quiet
    window e1 $rb 0 $slew $W $out; window e2 $rb 1 $slew $W $out; window e3 $rb 0 $slew $W $out
    emit $cell [dict create $d 1] [dict create $out $L]
}

# ---- pulse widths and recovery/removal: trials ------------------------------------
# measures of a trial instance K: the delay D_K from the 50 % crossing of
# SRC in direction SE after T0 to OUT's in direction OE, OUT at the end
# (qe_K) and its largest value after T0 (qm_K)
proc pw::trial_meas {k src se out oe t0} {
    variable tl
    set vh [resim::g [expr {[dict get $tl V] / 2.0}]]
    set a [string tolower n${k}_$src]; set b [string tolower n${k}_$out]
    set t0 [resim::g $t0]; set e [resim::g [now]]
    more "meas tran dl_$k trig v($a) val=$vh $se=1 td=$t0 targ v($b) val=$vh $oe=1 td=$t0\n"
    more "meas tran qe_$k find v($b) at=$e\nmeas tran qm_$k max v($b) from=$t0 to=$e\n"
}
# A clock pulse of width X (s, 50 % to 50 %; HIGH or low) capturing VCAP
# (Q preset to the other value); X = "" the nominal: 10 ns high, 8 ns low
proc pw::i_pulse {cell ci r kind vcap x load} {
    variable pw_slew; variable low; variable hold
    lassign [pick $r ck d q] ck d q
    start $ci [dict create $ck 0 $d [expr {1 - $vcap}]]
    set R [expr {$pw_slew * [dict get $::pw::tl R]}]
    if {$kind eq "high"} {
        if {$x eq ""} { set x 10e-9 }
        preset $ck; go $d $vcap [expr {$low - 0.1e-9}]
        set t0 [now]; edge $ck 1 $pw_slew; wait $x; edge $ck 0 $pw_slew
    } else {
        if {$x eq ""} { set x $low }
        go $ck 1 $hold; go $d $vcap 2e-9
        edge $ck 0 $pw_slew; wait $x; set t0 [now]; edge $ck 1 $pw_slew
    }
    wait [expr {$R + 12e-9}]
    set k [emit $cell [tie $r] [dict create $q $load]]
    trial_meas $k $ck rise $q [expr {$vcap ? "rise" : "fall"}] [expr {$t0 - 1e-12}]
    return $k
}
# RESET_B low for X (nominal "": 5 ns) with Q = 1 and the clock left low
# (C = 0) or high (C = 1) after the preset
proc pw::i_rbpulse {cell ci r c x} {
    variable pw_slew; variable pw_load
    lassign [pick $r ck d q rb] ck d q rb
    start $ci [dict create $ck 0 $rb 1]
    if {$x eq ""} { set x 5e-9 }
    preset $ck $c; wait 2e-9
    set t0 [now]; edge $rb 0 $pw_slew; wait $x; edge $rb 1 $pw_slew
    wait [expr {$pw_slew * [dict get $::pw::tl R] + 12e-9}]
    set k [emit $cell [dict create $d 1] [dict create $q $pw_load]]
    trial_meas $k $rb fall $q fall [expr {$t0 - 1e-12}]
    return $k
}
# RESET_B released (RSL) X before (recovery) or after (removal) the clock
# edge (CSL), D = 1, Q reset from the start; X = "" a release long before
# (0.5 ns after the start, the recovery's reference)
proc pw::i_release {cell ci r kind rsl csl x} {
    variable pw_load
    lassign [pick $r ck d q rb] ck d q rb
    start $ci [dict create $ck 0 $rb 0]
    set Rr [expr {$rsl * [dict get $::pw::tl R]}]; set Rc [expr {$csl * [dict get $::pw::tl R]}]
    # the clock's 50 % at tc: room for a release up to 6 ns before it
    set tc [expr {7e-9 + $Rr + $Rc}]
    set rel [expr {$x eq "" ? 0.5e-9 + $Rr / 2.0 : ($kind eq "recovery" ? $tc - $x : $tc + $x)}]
    set ev [lsort -real -index 0 [list [list [expr {$tc - $Rc / 2.0}] $ck $csl] [list [expr {$rel - $Rr / 2.0}] $rb $rsl]]]
    foreach e $ev { lassign $e t p s; wait [expr {$t - [now]}]; edge $p 1 $s }
    wait [expr {max($tc, $rel) - [now] + 3e-9 + 6e-9}]
    set k [emit $cell [dict create $d 1] [dict create $q $pw_load]]
    trial_meas $k $ck rise $q rise [expr {$tc - $Rc / 2.0 - 1e-12}]
    return $k
}

# Q's load in the clock pulse trials (pF): 10 fF, a storage-node Q
# (registry q_storage) at its largest
proc pw::pulse_load {cell pins r} {
    lassign [hatsel::parse_name $cell] func
    if {[dict get $hatsel::registry $func q_storage]} { return [hatsel::lib::attr [dict get $pins [dict get $r q]] max_capacitance] }
    return $::pw::pw_load
}
proc pw::seq_jobs {lib cell ci r} {
    variable pw_slew; variable pw_load
    set pins [resim::pins $lib $cell]
    set qt [qtab $pins $r]
    set Lmin [lindex $qt 1 0]; set Lmax [lindex $qt 1 end]
    # 20-80 % slew (ns) -> full ramp (s)
    set Rf [expr {1e-9 / ([dict get $ci hi] - [dict get $ci lo])}]
    set pit {}; set ait {}; set lit {}; set out {}
    # input pins: their internal_power groups, at every slew of the tables
    set pg [dict create]; set slews ""
    foreach role {ck d rb} {
        set p [dict get $r $role]
        if {$p eq ""} continue
        foreach g [hatsel::lib::groups [dict get $pins $p] internal_power] {
            set rt [ptab $g rise_power]
            if {$slews eq ""} { set slews [lindex $rt 0] } elseif {[lindex $rt 0] ne $slews} { error "$p: its power table's slews differ from the other pins'" }
            dict lappend pg $role [list $p $g $rt]
        }
    }
    foreach s $slews i [lsearch -all $slews *] {
        # the window: the ramp and 10 ns (hs33_lrff19's D edge at ss
        # takes over 4 ns; 10 and 40 ns agree within 0.1 %)
        set W [expr {$s * $Rf + 10e-9}]
        foreach bench {pins rb} roles {{ck d} rb} {
            if {![llength [concat {*}[lmap x $roles {expr {[dict exists $pg $x] ? [dict get $pg $x] : ""}}]]]} continue
            set k [i_$bench $cell $ci $r [expr {$s * 1e-9}] $W $Lmin {*}[expr {$bench eq "rb" ? [list [dict get $r q]] : ""}]]
            foreach role $roles {
                if {![dict exists $pg $role]} continue
                foreach x [dict get $pg $role] {
                    lassign $x p g rt
                    lappend pit [dict create what pin role $role pin $p key "$p||[hatsel::lib::attr $g when]" k $k slew $s i $i rt $rt ft [ptab $g fall_power]]
                }
            }
        }
    }
    lappend out {*}[decks $cell $ci pins]
    # output arcs
    set refs [dict create]
    foreach role {q qn} {
        set o [dict get $r $role]
        if {$o eq ""} continue
        foreach g [hatsel::lib::groups [dict get $pins $o] internal_power] {
            set rel [hatsel::lib::attr $g related_pin]
            if {([dict get $r kind] eq "icg" && $rel eq [dict get $r ck]) || ([dict get $r kind] eq "latch" && $rel eq [dict get $r d])} {
                # the transparent arc, the other input at 1
                set side [expr {$rel eq [dict get $r ck] ? [dict get $r d] : [dict get $r ck]}]
                lappend ait {*}[arc_items $cell $ci $o $g [list [dict create $side 1]]]
                continue
            }
            set bench [expr {$rel eq [dict get $r ck] ? "cq" : ($rel eq [dict get $r rb] ? "rb" : "")}]
            if {$bench eq ""} { error "$o: internal_power related to $rel: no bench for it" }
            set rt [ptab $g rise_power]; set ft [ptab $g fall_power]
            set tab [expr {$rt ne "" ? $rt : $ft}]
            # the window of the points of one slew and their reference: the
            # ramp, clock-to-Q and settling at the largest load among them
            set Wi [dict create]
            foreach pt [points $tab] {
                lassign $pt tag i j
                set w [expr {[lindex $tab 0 $i] * $Rf + 2e-9 + [settle [lindex $tab 1 $j] $Lmax]}]
                if {![dict exists $Wi $i] || $w > [dict get $Wi $i]} { dict set Wi $i $w }
            }
            foreach pt [points $tab] {
                lassign $pt tag i j
                set s [lindex $tab 0 $i]; set L [lindex $tab 1 $j]; set W [dict get $Wi $i]
                set it [dict create what arc bench $bench role $role key "$o|$rel|" tag $tag slew $s load $L rt $rt ft $ft]
                # an arc and its reference in one transient
                set ::pw::grp $bench$i
                dict set it k [i_$bench $cell $ci $r [expr {$s * 1e-9}] $W $L $o]
                # the reference at Q's lightest load (Q_N's arcs; the RESET_B
                # arcs: RESET_B's own energies), one per slew
                if {($role eq "qn" || $bench eq "rb") && ![dict exists $refs $bench,$s]} {
                    dict set refs $bench,$s [i_$bench $cell $ci $r [expr {$s * 1e-9}] $W $Lmin [dict get $r q]]
                }
                dict set it ref [expr {[dict exists $refs $bench,$s] ? [dict get $refs $bench,$s] : ""}]
                lappend ait $it
            }
        }
    }
    set ::pw::grp ""
    lappend out {*}[decks $cell $ci arcs]
    # pulse widths: the cases, each nominal, 10 % shorter and 10 % longer
    foreach role {ck rb} {
        set p [dict get $r $role]
        if {$p eq ""} continue
        set pg [dict get $pins $p]
        set load [pulse_load $cell $pins $r]
        foreach kind {high low} {
            set v [hatsel::lib::attr $pg min_pulse_width_$kind]
            if {$v eq ""} continue
            foreach c {1 0} {
                set ks {}
                foreach x [list "" [expr {$v * (1 - $::tol) * 1e-9}] [expr {$v * (1 + $::tol) * 1e-9}]] {
                    lappend ks [expr {$role eq "ck" ? [i_pulse $cell $ci $r $kind $c $x $load] : [i_rbpulse $cell $ci $r $c $x]}]
                }
                lappend lit [dict create what mpw key $p|min_pulse_width_$kind role $role case $c value $v ks $ks]
            }
        }
        foreach tg [hatsel::lib::groups $pg timing] {
            set ty [hatsel::lib::attr $tg timing_type]
            if {![regexp {^(recovery|removal)_rising$} $ty -> kind]} continue
            set tab [ptab $tg rise_constraint]
            lassign $tab i1 i2
            set a [expr {[llength $i1] - 1}]; set b [expr {[llength $i2] - 1}]
            foreach pt [list [list corner $a $b] [list middle [expr {[llength $i1] / 2}] [expr {[llength $i2] / 2}]] [list slow $a 0] [list fast 0 0]] {
                lassign $pt tag i j
                set rsl [lindex $i1 $i]; set csl [lindex $i2 $j]; set v [val $tab $i $j]
                set m [expr {max($::tol * abs($v), $::pw::grid * 1e9)}]
                set ks {}
                # (a removal trial needs no reference)
                foreach x [list [expr {$kind eq "recovery" ? "" : "none"}] [expr {($v - $m) * 1e-9}] [expr {($v + $m) * 1e-9}]] {
                    if {$x eq "none"} { lappend ks ""; continue }
                    lappend ks [i_release $cell $ci $r $kind [expr {$rsl * 1e-9}] [expr {$csl * 1e-9}] $x]
                }
                lappend lit [dict create what con key $p|$ty kind $kind tag $tag rsl $rsl csl $csl value $v margin $m ks $ks]
            }
        }
    }
    lappend out {*}[decks $cell $ci limits]
    return [list $out [concat $pit $ait $lit]]
}

# A trial of the pulse/constraint benches passes: -> {ok text}
proc pw::passes {v k how V ref} {
    if {$how eq "quiet"} {
        if {![dict exists $v qm_$k]} { return [list 0 "no reading"] }
        set qm [dict get $v qm_$k]
        return [list [expr {$qm < 0.1 * $V}] [format "Q peak %.2f V" $qm]]
    }
    set want [expr {$how eq "rise" ? $V : 0.0}]
    if {![dict exists $v dl_$k] || ![dict exists $v qe_$k]} { return [list 0 "no Q edge"] }
    set d [dict get $v dl_$k]
    if {abs([dict get $v qe_$k] - $want) > 0.1 * $V} { return [list 0 [format "Q ends at %.2f V" [dict get $v qe_$k]]] }
    set po [expr {$d / $ref - 1.0}]
    return [list [expr {$po <= $::pw::pushout}] [format "push-out %.1f %%" [expr {$po * 100}]]]
}
