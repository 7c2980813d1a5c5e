# A small Liberty reader for reports (datasheets, docs/library.md): finds
# one cell's group in a file and answers pin capacitance, arc tables at a
# point (bilinear interpolation inside the table) and leakage.
namespace eval hatsel::lib {
    variable cache [dict create]

    # A file rewritten since it was read (make lib, then hatsel::views in
    # the same Magic) is read again: its text and cells leave the cache.
    proc fresh {file} {
        variable cache
        set stamp [list [file mtime $file] [file size $file]]
        if {[dict exists $cache stamp,$file] && [dict get $cache stamp,$file] eq $stamp} return
        set cache [dict filter $cache script {k v} {expr {$k ne $file && ![string match "$file|*" $k]}}]
        dict set cache stamp,$file $stamp
    }
    proc text {file} {
        variable cache
        fresh $file
        if {![dict exists $cache $file]} {
            set fh [open $file]; set t [read $fh]; close $fh
            regsub -all {/\*.*?\*/} $t "" t
            regsub -all {\\\n} $t " " t
            dict set cache $file $t
        }
        dict get $cache $file
    }

    # Items of a group body: {attr NAME VALUE} / {complex NAME {VALUES}} /
    # {group TYPE ARGS ITEMS}.
    proc parse {s} {
        set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+} $s]
        set i 0
        return [items $toks i]
    }
    proc items {toks iv} {
        upvar $iv i
        set out {}
        while {$i < [llength $toks]} {
            set t [lindex $toks $i]
            if {$t eq "\}"} { incr i; return $out }
            set name $t; incr i
            set t [lindex $toks $i]
            if {$t eq ":"} {
                incr i; set v {}
                while {[lindex $toks $i] ne ";"} { lappend v [string trim [lindex $toks $i] \"]; incr i }
                incr i
                lappend out [list attr $name [join $v " "]]
            } elseif {$t eq "("} {
                incr i; set args {}
                while {[lindex $toks $i] ne ")"} {
                    set a [lindex $toks $i]
                    if {$a ne ","} { lappend args [string trim $a \"] }
                    incr i
                }
                incr i
                if {[lindex $toks $i] eq "\{"} {
                    incr i
                    lappend out [list group $name $args [items $toks i]]
                } else {
                    if {[lindex $toks $i] eq ";"} { incr i }
                    lappend out [list complex $name $args]
                }
            } else {
                incr i
            }
        }
        return $out
    }

    # The parsed body of cell NAME in FILE ("" if absent).
    proc cell {file name} {
        variable cache
        fresh $file
        set key $file|$name
        if {[dict exists $cache $key]} { return [dict get $cache $key] }
        set t [text $file]
        if {![regexp -indices "cell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\x7b" $t m]} { return "" }
        set start [lindex $m 1]; set depth 1; set j [expr {$start + 1}]
        set n [string length $t]
        while {$depth > 0 && $j < $n} {
            set c [string index $t $j]
            if {$c eq "\{"} { incr depth } elseif {$c eq "\}"} { incr depth -1 }
            incr j
        }
        set body [parse [string range $t [expr {$start + 1}] [expr {$j - 2}]]]
        dict set cache $key $body
        return $body
    }

    proc attr {items name} {
        foreach it $items { if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { return [lindex $it 2] } }
        return ""
    }
    proc groups {items type {arg *}} {
        set out {}
        foreach it $items {
            if {[lindex $it 0] eq "group" && [lindex $it 1] eq $type && [string match $arg [lindex $it 2 0]]} { lappend out [lindex $it 3] }
        }
        return $out
    }
    proc complex {items name} {
        foreach it $items { if {[lindex $it 0] eq "complex" && [lindex $it 1] eq $name} { return [lindex $it 2] } }
        return ""
    }
    proc nums {s} { regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} [join $s ,] }

    # The parsed body of pin PIN of CELL ("" if absent).
    proc pin {file cell pin} {
        foreach p [groups [cell $file $cell] pin $pin] { return $p }
        return ""
    }
    # The timing groups of PIN of CELL whose related_pin is RELATED, in file
    # order (a when-conditioned arc has one group per condition).
    proc timings {file cell pin related} {
        set out {}
        foreach tg [groups [pin $file $cell $pin] timing] {
            if {[attr $tg related_pin] eq $related} { lappend out $tg }
        }
        return $out
    }
    # Table NAME of timing group TG as {index_1 index_2 values} ("" if absent).
    proc table {tg name} {
        foreach tb [groups $tg $name] {
            return [list [nums [complex $tb index_1]] [nums [complex $tb index_2]] [nums [complex $tb values]]]
        }
        return ""
    }
    # Value of table TABLE (cell_rise, rise_transition, ...) of the arc
    # RELATED -> PIN at input slew S (ns) and load C (pF).
    proc arc {file cell pin related table s c} {
        foreach tg [timings $file $cell $pin $related] {
            set t [table $tg $table]
            if {$t ne ""} { return [interp2 {*}$t $s $c] }
        }
        return ""
    }
    proc pincap {file cell pin} { attr [pin $file $cell $pin] capacitance }
    proc leakage {file cell} { attr [cell $file $cell] cell_leakage_power }
    proc lib_attr {file name} {
        if {[regexp "\\m$name\\s*:\\s*\"?(\[^;\"\]+)" [text $file] -> v]} { return [string trim $v] }
        return ""
    }

    # Bilinear interpolation in a table of rows (index_1) x columns (index_2).
    proc interp2 {i1 i2 vals x y} {
        set n2 [llength $i2]
        if {[llength $i1] == 0} { return [lindex $vals 0] }
        lassign [bracket $i1 $x] a b ta
        lassign [bracket $i2 $y] c d tc
        set v00 [lindex $vals [expr {$a * $n2 + $c}]]; set v01 [lindex $vals [expr {$a * $n2 + $d}]]
        set v10 [lindex $vals [expr {$b * $n2 + $c}]]; set v11 [lindex $vals [expr {$b * $n2 + $d}]]
        return [expr {(1 - $ta) * ((1 - $tc) * $v00 + $tc * $v01) + $ta * ((1 - $tc) * $v10 + $tc * $v11)}]
    }
    proc bracket {idx x} {
        set n [llength $idx]
        if {$n == 1} { return {0 0 0.0} }
        for {set k 0} {$k < $n - 2} {incr k} { if {$x <= [lindex $idx [expr {$k + 1}]]} break }
        set x0 [lindex $idx $k]; set x1 [lindex $idx [expr {$k + 1}]]
        return [list $k [expr {$k + 1}] [expr {($x - $x0) / double($x1 - $x0)}]]
    }
}
