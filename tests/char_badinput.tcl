# Bad input to the characterizer's user commands (sourced by
# tests/test_char.tcl; uses its pass/fail/spit and $work): one error line,
# nothing written. This exercises hatsel::char and tcl/charlib.tcl as a user
# would (in a child tclsh); no simulation.
# 5. bad input: one error line, nothing written
proc snapshot {} {
    set out {}
    foreach d [list [file join [hatsel::builddir] char] lib] {
        if {![file isdirectory $d]} { continue }
        foreach f [exec find $d -path */run* -prune -o -type f -print] {
            lappend out $f [file mtime $f] [file size $f]
        }
    }
    return [lsort $out]
}
set cases {
    corner  {hatsel::char hs33_inv_1 -corner xx}
            {^hatsel: unknown corner 'xx'; corners are <process>_<supply>V_<temp>C .*typ/slow/fast/tt/ss/ff$}
    cell    {hatsel::char hs33_nope -corner typ}
            {^hatsel: unknown cell 'hs33_nope'; cells are: .*hs33_inv_1}
    option  {hatsel::char hs33_inv_1 -bogus 1}
            {^hatsel: unknown option '-bogus' for hatsel::char; options: }
    noval   {hatsel::char hs33_inv_1 -corner}
            {^hatsel: option '-corner' needs a value$}
}
foreach {name cmd re} $cases {
    set before [snapshot]
    set script "source [file normalize tcl/char.tcl]\nif {\[catch {$cmd} e\]} { puts \$e; exit 1 }\nexit 0\n"
    set f [file join $work bad_$name.tcl]
    spit $f $script
    set rc [catch {exec tclsh $f 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set lines [split [string trim $out] \n]
    set after [snapshot]
    if {!$rc} { fail bad_$name "no error from: $cmd" } elseif {[llength $lines] != 1} {
        fail bad_$name "[llength $lines] lines: $out"
    } elseif {![regexp $re [lindex $lines 0]]} { fail bad_$name "message: $out"
    } elseif {$before ne $after} { fail bad_$name "files were written" } else { pass bad_$name $out }
}
foreach {name args re} {
    charlib_corner {-corners "tt xx"} {^hatsel: unknown corner 'xx'}
    charlib_cell   {-cells "hs33_inv_1 hs33_nope"} {^hatsel: unknown cell 'hs33_nope'}
    charlib_option {-corner tt} {^hatsel: unknown option '-corner' for charlib}
} {
    set before [snapshot]
    set rc [catch {exec tclsh tcl/charlib.tcl {*}$args -out $work/badlib 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    set lines [split [string trim $out] \n]
    set after [snapshot]
    if {!$rc} { fail bad_$name "no error" } elseif {[llength $lines] != 1 || ![regexp $re $out]} {
        fail bad_$name "output: $out"
    } elseif {$before ne $after || [file exists $work/badlib]} { fail bad_$name "files were written" } else { pass bad_$name $out }
}
