# docs/flops.md helpers (tcl/flops_report.tcl): number formats, the papers' tables
# read where they lie (../shared/docs), LEF sizes.
namespace eval fr {
    variable cells {hs33_dff17 hs33_tgff24 hs33_lrff19 hs33_tcff21 hs33_dfrbp_1}
    variable corners {tt ss}
    variable kit_cell sg13g2_dfrbp_1
    variable docs /work/shared/docs
    variable papers {000_b0e21e42d7014050.txt 001_3a07dd30a96ee886.txt}

    # why a flop has no column values
    proc absent {cell} {
        if {[dict exists $::hatsel::char::not_characterized $cell]} { return "not characterized" }
        return "not yet extracted"
    }
    proc f {x {p 3}} { if {$x eq ""} { return "-" }; return [format %.${p}f $x] }
    proc slurp {file} { set h [open $file]; set t [read $h]; close $h; return $t }

    # ---- papers: numbers read from the reference text files ------------------
    # Table 1 of the first paper (markdown rows "| label | v1 | ... |") and
    # Tables I, IV of the second (tab-separated rows). Columns by header name.
    proc paper_table1 {} {
        variable docs
        set file [file join $docs [lindex $::fr::papers 0]]
        if {![file readable $file]} { return "" }
        set hdr {}; set rows [dict create]
        set in 0
        foreach l [split [slurp $file] \n] {
            if {[string match "TABLE 1*" $l]} { set in 1; continue }
            if {!$in} continue
            if {![string match "|*" $l]} { if {[llength $hdr]} break; continue }
            set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
            if {[string match -* [lindex $cells 0]]} continue
            if {![llength $hdr]} { set hdr $cells; continue }
            dict set rows [lindex $cells 0] [lrange $cells 1 end]
        }
        return [list [lrange $hdr 1 end] $rows]
    }
    proc paper_tab {marker hdrlabel} {
        variable docs
        set file [file join $docs [lindex $::fr::papers 1]]
        if {![file readable $file]} { return "" }
        set hdr {}; set rows [dict create]
        set in 0
        foreach l [split [slurp $file] \n] {
            if {[string match "*$marker*" $l]} { set in 1; continue }
            if {!$in} continue
            set cells [lmap c [split $l \t] {string trim $c}]
            if {[llength $hdr] && [string match "*TABLE*" $l]} break
            if {[llength $cells] < 3} continue
            if {![llength $hdr]} {
                if {[string match "$hdrlabel*" [lindex $cells 0]]} { set hdr [lrange $cells 1 end] }
                continue
            }
            dict set rows [lindex $cells 0] [lrange $cells 1 end]
        }
        return [list $hdr $rows]
    }
    # value of ROW (label pattern) / COLUMN (header name) of a parsed table
    proc pv {tab rowpat col} {
        if {$tab eq ""} { return "n/a" }
        lassign $tab hdr rows
        set k [lsearch -exact $hdr $col]
        if {$k < 0} { return "n/a" }
        foreach r [dict keys $rows] {
            if {[string match $rowpat $r]} {
                set v [string trim [lindex [dict get $rows $r] $k]]
                return [expr {$v eq "" ? "n/a" : $v}]
            }
        }
        return "n/a"
    }

    # ---- area from LEF ---------------------------------------------------
    # {width height site} of MACRO in FILE; width of SITE (a top-level SITE
    # definition) in FILE. Line-based: the kit's LEF is large.
    proc lef_size {file macro} {
        set in 0; set w ""; set h ""; set site ""
        foreach l [split [slurp $file] \n] {
            set l [string trim $l]
            if {!$in} { if {[regexp "^MACRO\\s+$macro\$" $l]} { set in 1 }; continue }
            if {[regexp "^END\\s+$macro\$" $l]} break
            regexp {^SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $l -> w h
            regexp {^SITE\s+(\S+)\s*;} $l -> site
        }
        if {$w eq "" || $site eq ""} { error "no SIZE/SITE of $macro in $file" }
        return [list $w $h $site]
    }
    proc site_width {file site} {
        set in 0
        foreach l [split [slurp $file] \n] {
            if {!$in} { if {[regexp "^SITE\\s+$site\\s*\$" $l]} { set in 1 }; continue }
            if {[regexp {^\s*SIZE\s+([0-9.]+)\s+BY} $l -> w]} { return $w }
            if {[regexp {^END} $l]} break
        }
        error "no SITE $site in $file"
    }
}
