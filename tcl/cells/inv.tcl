# Inverter family: hs33_inv_N, hs33_buf_N, hs33_clkbuf_N are chains of
# inverter stages, each stage K fingers of one nMOS/pMOS pair. Stages share
# a source column; a stage's gates are tied by a poly bar and driven from one
# pad; its drains are joined in Metal1. A drive is a list of finger counts.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Slots for a chain of stages (finger counts) with nets IN -> ... -> OUT.
    # Returns {slots stageinfo}; stageinfo per stage: {gates drains in out}.
    proc chain_slots {stages nets} {
        set slots {}; set info {}; set col 0; set gate 0
        set ns [llength $stages]
        for {set s 0} {$s < $ns} {incr s} {
            set k [lindex $stages $s]
            set in [lindex $nets $s]; set out [lindex $nets [expr {$s + 1}]]
            # every stage but the last ends on a source column it shares with
            # the next; so the first stage starts on a drain if K is odd
            set drain_first [expr {$s == 0 && $k % 2 == 1 && $ns > 1}]
            set gates {}; set drains {}
            for {set f 0} {$f <= $k} {incr f} {
                set isdrain [expr {($f % 2 == 0) == $drain_first}]
                if {!($s > 0 && $f == 0)} {
                    if {$isdrain} {
                        lappend slots [list c $out c $out]; lappend drains $col
                    } else {
                        lappend slots {c VSS c VDD}
                    }
                    incr col
                } elseif {$isdrain} { error "chain: stages must meet on a source" }
                if {$f < $k} { lappend slots [list $in $in]; lappend gates $gate; incr gate }
            }
            lappend info [list $gates $drains $in $out]
        }
        return [list $slots $info]
    }

    # Draw a chain; pins: the first input, the last output.
    proc chain {stages inpin outpin} {
        set nets [list $inpin]
        for {set s 1} {$s < [llength $stages]} {incr s} { lappend nets net$s }
        lappend nets $outpin
        lassign [chain_slots $stages $nets] slots info
        columns $slots
        set last [expr {[llength $info] - 1}]
        set s 0
        foreach st $info {
            lassign $st gates drains in out
            polybar [lindex $gates 0] [lindex $gates end]
            if {$s == 0} {
                pin $inpin {*}[pad [lindex $gates 0]] input signal
            } else {
                # the previous stage's drains reach this stage's pad on the
                # upper input level, above the first stage's input pad
                set p [pad [lindex $gates 0] [val y_in_hi]]
                set pd [lindex $info [expr {$s - 1}] 1]
                hwire [val y_in_hi] [cx [lindex $pd 0]] [gx [lindex $gates 0]]
            }
            foreach i $drains { set r [vjoin $i] }
            if {$s == $last} {
                if {[llength $drains] > 1} { bar [lindex $drains 0] [lindex $drains end] }
                pin $outpin {*}$r output signal
            }
            incr s
        }
    }

    proc inv {drive} { chain [list $drive] A Y; finish CORE }
    # Buffers: the first stage a quarter of the second (fanout 4), at least 1.
    proc buf {drive} { chain [list [expr {max(1, $drive / 4)}] $drive] A X; finish CORE }
    # Clock buffers: a stronger first stage (half the second) for sharp,
    # even edges into the output stage.
    proc clkbuf {drive} { chain [list [expr {max(1, $drive / 2)}] $drive] A X; finish CORE }
}
hatsel::register inv    {1 2 4 8 12 16} ::hatsel::cells::inv    {A Y VDD VSS} {Y !A}
hatsel::register buf    {1 2 4 8} ::hatsel::cells::buf    {A X VDD VSS} {X A}
hatsel::register clkbuf {4 8 12 16} ::hatsel::cells::clkbuf {A X VDD VSS} {X A}
