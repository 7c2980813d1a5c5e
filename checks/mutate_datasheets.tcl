# Damaged copies of the committed datasheets (sourced by checks/mutate.tcl,
# which defines record and sh): tests/test_datasheets.tcl, reading the
# committed files from the copy (DATASHEET_DOCS), must FAIL each damage on
# its own line naming the file, and PASS every undamaged file. It compares
# with the report tests/test_user.sh regenerated into build/user/report
# (make report is not run again here; without that folder these guards
# FAIL).
#   docs/cells/hs33_tgff24.md  clocked gates "12 (2 ..., 10 ...)" made
#                              "10 (2 ..., 8 ...)"                -> its line
#   docs/library.md            hs33_inv_1's delay +0.001 ns        -> its line
#   docs/cells/hs33_gone_1.md  a datasheet of no cell              -> stale
#   docs/cells/hs33_inv_2.png  deleted                             -> missing
#   docs/cells/hs33_dff17.png  one byte in the middle changed      -> its byte
set d build/mutate/datasheets; file delete -force $d; file mkdir $d
file copy docs/cells $d/cells
file copy docs/library.md $d/library.md
proc ds_edit {file re sub} {
    set fh [open $file]; set t [read $fh]; close $fh
    if {![regsub -line $re $t $sub t]} { error "mutate_datasheets: '$re' not found in $file" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}
ds_edit $d/cells/hs33_tgff24.md {^(Clocked gates [^:]*): 12 \(2 tied to CLK, 10 through} {\1: 10 (2 tied to CLK, 8 through}
set fh [open $d/library.md]; set t [read $fh]; close $fh
if {![regexp -line {^\| hs33_inv_1 \| [^|]* \| [^|]* \| ([0-9.]+) \|} $t -> dl]} { error "mutate_datasheets: no delay of hs33_inv_1 in docs/library.md" }
ds_edit $d/library.md {^(\| hs33_inv_1 \| [^|]* \| [^|]* \| )[0-9.]+ \|} "\\1[format %.3f [expr {$dl + 0.001}]] |"
file copy $d/cells/hs33_inv_1.md $d/cells/hs33_gone_1.md
file delete $d/cells/hs33_inv_2.png
set fh [open $d/cells/hs33_dff17.png r+]; fconfigure $fh -translation binary
set mid [expr {[file size $d/cells/hs33_dff17.png] / 2}]
seek $fh $mid; binary scan [read $fh 1] cu b; seek $fh $mid; puts -nonewline $fh [binary format c [expr {$b ^ 0xff}]]; close $fh

set t [clock milliseconds]
set regen build/user/report
if {![file exists $regen/docs/library.md]} {
    foreach g {tgff24_clocked_gates library_figure stale_datasheet missing_picture picture_byte others_pass} {
        record datasheet_$g - datasheets $t [list 0 "no regenerated datasheets in $regen: run tests/test_user.sh first"]
    }
} else {
    set ::env(DATASHEET_DOCS) $d
    set out [sh "tclsh tests/test_datasheets.tcl $regen"]
    unset ::env(DATASHEET_DOCS)
    foreach {damage cell re} [list \
        tgff24_clocked_gates hs33_tgff24 "^FAIL datasheet_hs33_tgff24.md: $d/cells/hs33_tgff24.md line \\d+: committed 'Clocked gates .*: 10 \\(2 tied to CLK, 8 through.* vs regenerated 'Clocked gates .*: 12 \\(2 tied to CLK, 10 through.*\$" \
        library_figure hs33_inv_1 "^FAIL datasheet_library.md: $d/library.md line \\d+: committed '\\| hs33_inv_1 .* vs regenerated '\\| hs33_inv_1 .*\$" \
        stale_datasheet hs33_gone_1 "^FAIL datasheet_stale_hs33_gone_1.md: $d/cells/hs33_gone_1.md .*\$" \
        missing_picture hs33_inv_2 "^FAIL datasheet_hs33_inv_2.png: no committed $d/cells/hs33_inv_2.png .*\$" \
        picture_byte hs33_dff17 "^FAIL datasheet_hs33_dff17.png: $d/cells/hs33_dff17.png differs from its regeneration .* at byte $mid .*\$" \
    ] {
        set hit [lindex [regexp -inline -line $re $out] 0]
        record datasheet_$damage $cell datasheets $t [list [expr {$hit ne ""}] [string range $hit 0 140]]
    }
    # every other file of the same run passes: 2 files a cell and library.md,
    # less the four damaged ones
    set want [expr {2 * [llength [string trim [sh "tclsh tcl/list_cells.tcl"]]] + 1 - 4}]
    set np [regexp -all -line {^PASS datasheet_} $out]
    set nf [regexp -all -line {^FAIL datasheet_} $out]
    record datasheet_others_pass - datasheets $t [list [expr {$np == $want && $nf == 5}] "$np PASS (want $want), $nf FAIL (want the 5 damages)"]
}
