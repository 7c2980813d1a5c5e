# Device sizes read from a cell's hand-written CDL, for generators whose gate
# lengths are circuit choices (lrff19, tcff21): one poly length per column,
# so the devices sharing a column must agree.
namespace eval hatsel::cells {
    namespace path {::hatsel::rules ::hatsel::tpl ::hatsel::draw}

    # Gate lengths (um) of the devices of CDL FILE: dict name -> l.
    proc cdl_lengths {file} {
        set fh [open $file]; set txt [read $fh]; close $fh
        set out [dict create]
        foreach line [split $txt \n] {
            if {[regexp -nocase {^M(\S+)\s.*\sl=([0-9.eE+-]+)u?(\s|$)} $line -> name l]} {
                dict set out $name [snap $l]
            }
        }
        return $out
    }
    # The one poly length of a column shared by DEVS (error if they differ).
    proc column_l {lens devs} {
        set l ""
        foreach d $devs {
            if {![dict exists $lens $d]} { error "cells: device $d not in the CDL" }
            set x [dict get $lens $d]
            if {$l ne "" && $x != $l} { error "cells: $devs share a gate column but have L $l and $x" }
            set l $x
        }
        return $l
    }
}
