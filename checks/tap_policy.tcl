# The template's own tap policy, for make and the checks:
#   tclsh checks/tap_policy.tcl   ->  "SITES SPACING_UM DISTANCE_UM"
# SITES: most sites between two taps (hatsel::tpl::tap_policy, from LU.a/b);
# SPACING_UM = SITES x site width (what mkarray's tap_every must be so the
# abutment array is checked where LU.a bites); DISTANCE_UM: tapcell -distance.
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl hatsel.tcl]
hatsel::tpl::derive
lassign [hatsel::tpl::tap_policy] n d
puts [format "%d %.3f %.2f" $n [expr {$n * [hatsel::tpl::val site_w]}] $d]
