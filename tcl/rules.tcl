# HATSEL rules table: the only place a layout number lives.
#
# Each entry: key {value um rule NAME from SOURCE}
#   SOURCE "drc.tech"  value is read from the kit's Magic DRC deck
#                      ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-drc.tech),
#                      from the statement whose message names the rule; the value
#                      written here is the fallback and is checked against it.
#   SOURCE "manual"    value from SG13G2_os_layout_rules (Rev 0.4), ../shared/kit
#                      text rendering; tests/rules_check.tcl greps it there.
#   SOURCE "techlef"   value from the kit's sg13g2_tech.lef.
#   SOURCE "drc.tech.area" an area (um2) read from the Magic deck (nm2 there).
# Design choices of the template (device widths, rail width) live in
# template.tcl and are derived from these values.
namespace eval hatsel::rules {
    variable table {
        act_w        {0.15 Act.a   drc.tech}
        act_s        {0.21 Act.b   drc.tech}
        act_area     {0.122 Act.d  drc.tech.area}
        gat_l_n      {0.45 Gat.a3  drc.tech}
        gat_s        {0.18 Gat.b   drc.tech}
        gat_s_hv     {0.25 Gat.b1  manual}
        gat_ext      {0.18 Gat.c   drc.tech}
        gat_diff_s   {0.07 Gat.d   drc.tech}
        cnt_w        {0.16 Cnt.a   drc.tech}
        cnt_s        {0.18 Cnt.b   drc.tech}
        cnt_diff_enc {0.07 Cnt.c   drc.tech}
        cnt_poly_enc {0.07 Cnt.d   manual}
        cnt_poly_diff_s {0.14 Cnt.e drc.tech}
        cnt_gate_s   {0.11 Cnt.f   drc.tech}
        m1_w         {0.16 M1.a    drc.tech}
        m1_s         {0.18 M1.b    drc.tech}
        m1_enc_end   {0.05 M1.c1   drc.tech}
        m1_area      {0.09 M1.d    manual}
        m1_s_wide    {0.22 M1.e    manual}
        m1_wide_w    {0.30 M1.e    manual}
        m1_pitch     {0.42 Metal1.PITCH techlef}
        m2_pitch     {0.48 Metal2.PITCH techlef}
        v1_w         {0.19 V1.a    manual}
        v1_enc       {0.01 V1.c    manual}
        v1_enc_end   {0.05 V1.c1   manual}
        v1_cut       {0.20 {V1.a + 2 * M2.c} drc.tech}
        m2_w         {0.20 M2.a    drc.tech}
        v2_cut       {0.20 {V2.a + 2 * V2.c} drc.tech}
        v2_enc_end   {0.045 {V2.c1 - V2.c} drc.tech}
        m3_w         {0.20 M3.a    drc.tech}
        m3_s         {0.21 M3.b    drc.tech}
        m2_s         {0.21 M2.b    drc.tech}
        m2_area      {0.144 M2.d   drc.tech.area}
        m3_area      {0.144 M3.d   drc.tech.area}
        nw_w         {0.62 NW.a    drc.tech}
        nw_enc_hvp   {0.62 NW.c1   drc.tech}
        nw_s_hvn     {0.62 NW.d1   drc.tech}
        nw_enc_hvtie {0.62 NW.e1   drc.tech}
        nw_s_hvtie   {0.62 NW.f1   drc.tech}
        tgo_grow     {0.27 TGO.a   manual}
        tgo_s        {0.86 TGO.e   manual}
        psd_enc_nw   {0.18 pSD.c   manual}
        psd_s_n      {0.18 pSD.d   manual}
        psd_enc_pw   {0.03 pSD.c1  manual}
        psd_gate     {0.40 pSD.i1  manual}
        psd_s        {0.31 pSD.b   manual}
        lu_dist      {20.0 LU.a    manual}
        grid         {0.005 Grid   manual}
    }

    # Value of a rules-table key, in um.
    proc get {key} {
        variable table
        if {![dict exists $table $key]} {
            error "hatsel: no rule '$key' in the rules table (tcl/rules.tcl)"
        }
        return [lindex [dict get $table $key] 0]
    }
    proc name {key} { variable table; lindex [dict get $table $key] 1 }
    proc source {key} { variable table; lindex [dict get $table $key] 2 }

    # Read the value of rule NAME from the Magic DRC deck: the first integer
    # (nm) of the statement whose message ends in "(NAME)". Returns "" if none.
    proc from_tech {name} {
        set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-drc.tech]
        set fh [open $f]; set txt [read $fh]; close $fh
        set stmt ""
        foreach line [split $txt \n] {
            append stmt " " [string trimright $line "\\"]
            if {[string index $line end] eq "\\"} continue
            if {[string first "($name)" $stmt] >= 0} {
                foreach tok $stmt {
                    if {[string is integer -strict $tok]} {
                        return [expr {$tok / 1000.0}]
                    }
                }
            }
            set stmt ""
        }
        return ""
    }

    # Replace drc.tech-sourced values by what the deck says (Magic's own rules
    # win over the copy here; tests/rules_check.tcl reports any disagreement).
    proc load_from_tech {} {
        variable table
        dict for {key e} $table {
            lassign $e v n s
            if {$s ne "drc.tech"} continue
            set t [from_tech $n]
            if {$t ne "" && abs($t - $v) > 1e-6} {
                dict set table $key [list $t $n $s]
            }
        }
    }
}
