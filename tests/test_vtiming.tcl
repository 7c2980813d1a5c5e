# The Verilog models' timing against the Liberty (issue 18), for every cell:
#   vtiming_<cell>_paths   each specify path delay is its Liberty arc's
#                          cell_rise / cell_fall at hatsel::verilog_point
#                          (input slew, load), printed to 5 decimals, one
#                          path per timing group (a when group: "if (cond)"),
#                          and no Liberty delay arc without a path
#   vtiming_<cell>_checks  each $setup/$hold/$recovery/$removal limit is the
#                          largest value of its Liberty constraint table over
#                          constrained and related slews up to the setting's
#                          check_slew, each $width limit the pin's
#                          min_pulse_width;
#                          a table whose largest value is <= 0 is a
#                          "// no $kind(...)" comment, nothing else; the
#                          clear gates every check of the other pins
#   vtiming_<cell>_<check>_icarus  (sequential models) in Icarus, with and
#                          without -gspecify: events half the limit apart are
#                          reported once, naming the check, and leave the
#                          output unknown; events the limit + 0.1 ns apart
#                          give no report and a known output
#   limit_verilog_icarus_<cell>_<past|inside>_<mode>  the limit guards (issue
#                          28): events the limit - min(2 ps, limit/2) apart
#                          reported for every check of the model, the limit
#                          + that apart not; the distance on Icarus's 1 ps
#                          grid must lie on its side of the limit
# The values are compared exactly as printed (5 decimals: the stated
# `verilog_value` limit of docs/char.md); checks/mutate_vtiming.tcl holds
# the value guards (limit_verilog_value_*).
# Usage: tclsh tests/test_vtiming.tcl ?-verilog DIR? ?-lib FILE? ?CELL ...?
# (defaults: verilog/, the Liberty of hatsel::verilog_point; the guard
# checks/mutate_vtiming.tcl runs it on damaged copies).
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tcl/hatsel.tcl
set vdir verilog; set lib [hatsel::verilog_lib]; set cells {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -verilog { set vdir [lindex $argv [incr i]] }
        -lib     { set lib [lindex $argv [incr i]] }
        default  { lappend cells [lindex $argv $i] }
    }
}
if {![llength $cells]} { set cells [hatsel::all_cells] }
set slew [dict get $hatsel::verilog_point slew]; set load [dict get $hatsel::verilog_point load]
set cslew [dict get $hatsel::verilog_point check_slew]
# the limit guards' distance from a check's limit in Icarus (half the limit
# when that is less): 2 ticks of the models' 1 ps precision, so the events
# stay on their side of the limit however Icarus rounds them to the tick
set icarus_margin 0.002
set nfail 0
proc res {ok name msg} {
    if {$ok} { puts "PASS $name ($msg)" } else { puts "FAIL $name: $msg"; incr ::nfail }
}
set work build/vtiming; file delete -force $work; file mkdir $work

# the largest value of constraint table TB over both slews up to SLEW: the
# table's grid points in that square and its values on the square's edges
proc table_max {tb s} {
    lassign $tb i1 i2 v
    set m ""
    foreach x [concat $s [lmap x $i1 {expr {$x < $s ? $x : [continue]}}]] {
        foreach y [concat $s [lmap y $i2 {expr {$y < $s ? $y : [continue]}}]] {
            set z [hatsel::lib::interp2 $i1 $i2 $v $x $y]
            if {$m eq "" || $z > $m} { set m $z }
        }
    }
    return $m
}
# "posedge CLK &&& RESET_B" -> {posedge CLK RESET_B}
proc ev_of {a} {
    regexp {^\s*(posedge|negedge)?\s*(\w+)\s*(?:&&&\s*(\w+))?\s*$} $a -> e p c
    return [list $e $p $c]
}

foreach cell $cells {
    set vf $vdir/$cell.v
    if {![file exists $vf]} { res 0 vtiming_$cell "no $vf"; continue }
    set fh [open $vf]; set v [read $fh]; close $fh
    if {[hatsel::lib::cell $lib $cell] eq ""} {
        set nc [expr {[info exists ::hatsel::char::not_characterized] && [dict exists $::hatsel::char::not_characterized $cell]}]
        res [expr {$nc && ![regexp {specify} $v]}] vtiming_$cell "not in $lib[expr {$nc ? " (not characterized)" : ""}]: the model [expr {[regexp {specify} $v] ? "has" : "has no"} specify block"
        continue
    }
    lassign [hatsel::parse_name $cell] func
    set e [dict get $hatsel::registry $func]
    set seq [dict get $e seq]
    set clear [expr {$seq ne "" && [dict exists $seq clear] ? [string trimright [dict get $seq clear] '] : ""}]
    set ins [regexp -all -inline -line {^\s*input (\w+);} $v]; set ins [lmap {- p} $ins {set p}]
    set outs [regexp -all -inline -line {^\s*output (\w+);} $v]; set outs [lmap {- p} $outs {set p}]

    # ---- path delays
    set want {}
    foreach o $outs {
        foreach tg [hatsel::lib::groups [hatsel::lib::pin $lib $cell $o] timing] {
            set vals {}
            foreach t {cell_rise cell_fall} {
                set tb [hatsel::lib::table $tg $t]
                if {$tb ne ""} { lappend vals [format %.5f [hatsel::lib::interp2 {*}$tb $slew $load]] }
            }
            if {[llength $vals]} {
                lappend want [list [hatsel::lib::attr $tg related_pin] $o [hatsel::verilog_expr [hatsel::lib::attr $tg when]] $vals]
            }
        }
    }
    set got {}
    foreach {- c rel o vals} [regexp -all -inline -line {^\s*(?:if \((.*)\) )?\((?:(?:pos|neg)edge )?(\w+) => \(?(\w+)[^=]*\) = \(([^)]*)\);} $v] {
        lappend got [list $rel $o $c [lmap x [split $vals ,] {string trim $x}]]
    }
    set bad {}
    foreach w $want { if {$w ni $got} { lappend bad "Liberty [lindex $w 0]->[lindex $w 1][expr {[lindex $w 2] ne "" ? " if ([lindex $w 2])" : ""}] ([join [lindex $w 3] {, }]) not in the model" } }
    foreach g $got { if {$g ni $want} { lappend bad "model path [lindex $g 0]->[lindex $g 1][expr {[lindex $g 2] ne "" ? " if ([lindex $g 2])" : ""}] ([join [lindex $g 3] {, }]) is no Liberty value at slew $slew, load $load" } }
    if {[llength $want]} {
        res [expr {![llength $bad] && [llength $got] == [llength $want]}] vtiming_${cell}_paths \
            [expr {[llength $bad] ? [join $bad {; }] : "[llength $got] path(s), each its arc's cell_rise/cell_fall at $slew ns, $load pF"}]
    } elseif {[llength $got]} { res 0 vtiming_${cell}_paths "[llength $got] paths, the Liberty has no delay arc" }
    set npaths [llength $got]

    # ---- timing checks
    set want [dict create]
    foreach p $ins {
        set pb [hatsel::lib::pin $lib $cell $p]
        foreach tg [hatsel::lib::groups $pb timing] {
            if {![regexp {^(setup|hold|recovery|removal)_(rising|falling)$} [hatsel::lib::attr $tg timing_type] -> kind re]} continue
            set rel [hatsel::lib::attr $tg related_pin]
            foreach t {rise_constraint fall_constraint} pe {posedge negedge} {
                set tb [hatsel::lib::table $tg $t]
                if {$tb ne ""} { dict set want [list $kind $pe $p [expr {$re eq "rising" ? "posedge" : "negedge"}] $rel] [table_max $tb $cslew] }
            }
        }
        foreach a {min_pulse_width_high min_pulse_width_low} pe {posedge negedge} {
            set x [hatsel::lib::attr $pb $a]
            if {$x ne ""} { dict set want [list width $pe $p $pe $p] $x }
        }
    }
    set par [dict create]
    foreach {- n x} [regexp -all -inline {(\w+) = ([-0-9.eE]+)} [join [regexp -all -inline -line {^\s*specparam .*$} $v]]] { dict set par $n $x }
    set got [dict create]; set bad {}
    foreach {line com kind body} [regexp -all -inline -line {^\s*(// no )?\$(setup|hold|recovery|removal|width)\((.*?)\)[;:].*$} $v] {
        set a [lmap x [split $body ,] {string trim $x}]
        set e1 [ev_of [lindex $a 0]]
        if {$kind eq "width"} { set e2 $e1 } else { set e2 [ev_of [lindex $a 1]] }
        # key {kind constrained-edge constrained-pin reference-edge reference-pin}
        switch $kind {
            hold    { set k [list $kind {*}[lrange $e2 0 1] {*}[lrange $e1 0 1]] }
            default { set k [list $kind {*}[lrange $e1 0 1] {*}[lrange $e2 0 1]] }
        }
        if {[dict exists $got $k]} { lappend bad "$k twice" }
        if {$com ne ""} { dict set got $k none; continue }
        set n [lindex $a [expr {$kind eq "width" ? 1 : 2}]]
        dict set got $k [expr {[dict exists $par $n] ? [dict get $par $n] : "?$n"}]
        # the clear gates the checks of every other pin
        set g [lsort -unique [lsearch -all -inline -not -exact [list [lindex $e1 2] [lindex $e2 2]] {}]]
        if {$clear ne "" && $clear ni [list [lindex $k 2] [lindex $k 4]] && $g ne [list $clear]} { lappend bad "$kind of [lindex $k 2] not gated by $clear" }
        if {($clear eq "" || $clear in [list [lindex $k 2] [lindex $k 4]]) && [llength $g]} { lappend bad "$kind of [lindex $k 2] gated by $g" }
    }
    set ok 0; set none 0
    dict for {k w} $want {
        set wv [expr {$w > 0 ? [format %.5f $w] : "none"}]
        if {![dict exists $got $k]} { lappend bad "Liberty $k ([format %.5f $w] ns) not in the model"; continue }
        if {[dict get $got $k] ne $wv} { lappend bad "$k: model [dict get $got $k], Liberty $wv" } elseif {$wv eq "none"} { incr none } else { incr ok }
    }
    dict for {k x} $got { if {![dict exists $want $k]} { lappend bad "model $k ($x) has no Liberty table" } }
    if {![dict size $want] && ![dict size $got] && !$npaths} {
        res [expr {![regexp {specify|specparam} $v]}] vtiming_$cell "no timing arc in the Liberty, no specify block in the model"
    }
    if {[dict size $want] || [dict size $got]} {
        res [expr {![llength $bad]}] vtiming_${cell}_checks [expr {[llength $bad] ? [join $bad {; }] : "$ok limits as the Liberty's largest over slews up to $cslew ns or its pulse width, $none without a window (<= 0)"}]
    }

    # ---- Icarus: each check of the model, violated and kept
    set checks [dict filter $got value {[0-9]*}]
    if {![dict size $checks]} continue
    set m [expr {[dict exists $e model] ? [dict get $e model] : ""}]
    if {$m eq ""} { set ck [dict get $seq clocked_on] } else { set ck [dict get $m [expr {[dict get $m kind] eq "latch" ? "enable" : "clock"}]] }
    set out [lindex $outs 0]
    set tb "`timescale 1ns/1ps\nmodule tb;\n"; set cases {}
    set n 0
    dict for {k lim} $checks {
        lassign $k kind pe p re r
        # (the limit guards: just past and just inside the model's limit)
        set gm [expr {min($::icarus_margin, $lim / 2.0)}]
        foreach {how d} [list violated [expr {$lim / 2.0}] kept [expr {$lim + 0.1}] past [expr {$lim - $gm}] inside [expr {$lim + $gm}]] {
            set u u$n; incr n
            lappend cases [list $u $k $how $d $lim]
            # idle levels: the clear 1, every other input 0; the checked
            # pins' levels before their edges; the clock pulsed at 10-20 ns
            # (kept high where the check needs it high) so the output is
            # known; then the two events at 40 ns and 40 ns + D
            set lv [dict create]
            foreach i $ins { dict set lv $i [expr {$i eq $clear}] }
            set ev {}
            switch $kind {
                setup    { set e1 [list $pe $p]; set e2 [list $re $r] }
                hold     { set e1 [list $re $r]; set e2 [list $pe $p] }
                recovery { set e1 [list $pe $p]; set e2 [list $re $r] }
                removal  { set e1 [list $re $r]; set e2 [list $pe $p] }
                width    { set e1 [list $pe $p]; set e2 [list [expr {$pe eq "posedge" ? "negedge" : "posedge"}] $p] }
            }
            # (each pin's level before its first event)
            set pre [dict create]
            foreach x [list $e1 $e2] {
                lassign $x xe xp
                if {![dict exists $pre $xp]} { dict set pre $xp [expr {$xe eq "negedge"}] }
            }
            dict for {xp x} $pre { if {$xp ne $ck} { lappend ev 1 $xp $x } }
            lappend ev 10 $ck 1
            if {!([dict exists $pre $ck] && [dict get $pre $ck])} { lappend ev 20 $ck 0 }
            lappend ev 40 [lindex $e1 1] [expr {[lindex $e1 0] eq "posedge"}]
            lappend ev [format %.5f [expr {40 + $d}]] [lindex $e2 1] [expr {[lindex $e2 0] eq "posedge"}]
            append tb "  reg [join [lmap i $ins {string cat ${i}_$u " = " [dict get $lv $i]}] {, }];\n"
            append tb "  wire [join [lmap o $outs {string cat ${o}_$u}] {, }];\n"
            append tb "  $cell $u ([join [lmap x [concat $ins $outs] {string cat .$x ( ${x}_$u )}] {, }]);\n"
            append tb "  initial begin[join [lmap {t s x} $ev {string cat " #$t " ${s}_$u " = " $x ";"}] { end initial begin}] end\n"
            append tb "  initial #[format %.5f [expr {45 + $d}]] \$display(\"END $u %b\", ${out}_$u);\n"
        }
    }
    append tb "endmodule\n"
    set tbf $work/tb_$cell.v
    set fh [open $tbf w]; puts -nonewline $fh $tb; close $fh
    foreach mode {plain specify} {
        set opt [expr {$mode eq "specify" ? "-gspecify" : "-gno-specify"}]
        if {[catch {exec iverilog -g2005 $opt -o $work/$cell.$mode $tbf $vf 2>@1} err] || [catch {exec vvp -n $work/$cell.$mode} log]} {
            res 0 vtiming_${cell}_icarus_$mode "Icarus: [string range $err 0 200]"; continue
        }
        set guard [dict create past {} inside {}]; set gbad [dict create past {} inside {}]
        foreach c $cases {
            lassign $c u k how d lim
            lassign $k kind pe p re r
            set lines [regexp -all -inline -line "^.*tb\\.$u: .*violation.*\$" $log]
            set q ?; regexp -line "^END $u (\\S+)" $log -> q
            set name "vtiming_${cell}_${kind}_${pe}_${p}_${how}_$mode"
            set what "[expr {$kind eq "width" ? "$p $pe pulse" : "$re $r, $pe $p"}] [format %.3f $d] ns apart (limit $lim)"
            set rep "[llength $lines] report(s)[expr {[llength $lines] ? " ([string trim [lindex [split [lindex $lines 0] :] 1]])" : ""}], $out=$q"
            set hit [expr {[llength $lines] == 1 && [string match "*\$$kind\(*$p*violation*" [lindex $lines 0]] && $q eq "x"}]
            set clean [expr {![llength $lines] && $q in {0 1}}]
            switch $how {
                violated { res $hit $name "$what: $rep" }
                kept     { res $clean $name "$what: $rep" }
                default {
                    # the distance Icarus simulates (event times on the 1 ps
                    # grid) must lie on the intended side of the limit, or
                    # the guard proves nothing
                    set dg [expr {round($d * 1000) / 1000.0}]
                    set side [expr {$how eq "past" ? $dg < $lim && $dg > 0 : $dg > $lim}]
                    set item "$kind $pe $p [format %.3f $dg] ns (limit $lim): $rep"
                    if {!$side} {
                        dict lappend gbad $how "$kind $pe $p: [format %.3f $dg] ns on the 1 ps grid is not [expr {$how eq "past" ? "inside (0, $lim)" : "past $lim"}]"
                    } elseif {!($how eq "past" ? $hit : $clean)} { dict lappend gbad $how $item } else { dict lappend guard $how "$kind $pe $p [format %.3f $dg] [expr {$how eq "past" ? "<" : ">"}] $lim" }
                }
            }
        }
        foreach how {past inside} {
            set bad [dict get $gbad $how]; set ok [dict get $guard $how]
            res [expr {![llength $bad] && [llength $ok]}] limit_verilog_icarus_${cell}_${how}_$mode \
                [expr {[llength $bad] ? "[llength $bad] of [expr {[llength $bad] + [llength $ok]}] checks [expr {$how eq "past" ? "not reported with $out unknown" : "reported or $out unknown"}]: [join $bad {; }]" : \
                       "events the limit [expr {$how eq "past" ? "-" : "+"}] min($::icarus_margin, limit/2) ns apart, [expr {$how eq "past" ? "each reported, $out=x" : "no report, $out known"}]: [join $ok {, }]"}]
        }
    }
}
exit [expr {$nfail ? 1 : 0}]
