# Damaged copies of the asymmetric static gates (sourced by checks/mutate.tcl,
# which defines magic_copy, lvs_catches, function_catches and record): the
# labels of two inputs that play different roles exchanged in the layout
# copy, caught by the kit's LVS against the true CDL and by the truth table
# after extraction (tt and ss).
#   a21oi: A1 (in the A1-A2 stack) <-> B1 (alone in the pull-down)
#   o21ai: A1 (in the A1 || A2 pair) <-> B1 (in series with the pair)
set logic_swap {
    foreach {a b} {A1 __tmp B1 A1 __tmp B1} { findlabel $a; select area label; setlabel text $b; select clear }
}
foreach c {a21oi o21ai} {
    set d build/mutate/${c}_swap
    set t [clock milliseconds]; magic_copy $d "cell $c" hs33_${c}_1 $logic_swap
    record ${c}_a1_b1_swapped hs33_${c}_1 lvs $t [lvs_catches $d hs33_${c}_1]
    set t [clock milliseconds]; record ${c}_a1_b1_swapped hs33_${c}_1 function $t [function_catches $d hs33_${c}_1]
}
