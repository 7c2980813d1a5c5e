# Pin access of every library cell alone in OpenROAD's detailed router (the
# check behind DRT-0073 "No access point" in make block): each macro of
# SC_LEF with a signal pin is placed in all four orientations (rows
# mirrored as in a block), every signal pin on a net of its own, the
# block's tracks (flow/platform.tcl: Metal1 y 0.42, Metal2 x 0.24 + k 0.48),
# routing from Metal2 up as the platform does; then pin_access.
# Prints one line per cell: PASS/FAIL pin_access CELL (pins, access points).
#   openroad -exit flow/pin_access.tcl   (env: TECH_LEF, SC_LEF, PA_CELLS optional)
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
set db [ord::get_db]
set lib [lindex [$db getLibs] end]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]
set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip pa]
set want [expr {[info exists ::env(PA_CELLS)] ? $::env(PA_CELLS) : ""}]
set masters {}
foreach m [$lib getMasters] {
  if {$want ne "" && [$m getName] ni $want} continue
  set sig 0
  foreach t [$m getMTerms] { if {[$t getSigType] eq "SIGNAL"} { incr sig } }
  if {$sig} { lappend masters $m }
}
set site [lindex [$lib getSites] 0]
set sw [$site getWidth]; set sh [$site getHeight]
set gap [expr {4 * $sw}]
# one column of four rows per cell: R0, MX (mirrored row), MY, R180
set x [expr {2 * $sw}]; set k 0
foreach m $masters {
  set y $sh
  foreach o {R0 MX MY R180} {
    set i [odb::dbInst_create $block $m [$m getName]_$o]
    $i setOrient $o
    set lx $x; set ly $y
    if {$o in {MX R180}} { set ly [expr {$y + [$m getHeight]}] }
    if {$o in {MY R180}} { set lx [expr {$x + [$m getWidth]}] }
    $i setLocation $lx $ly
    $i setPlacementStatus FIRM
    foreach t [$m getMTerms] {
      if {[$t getSigType] ne "SIGNAL"} continue
      set n [odb::dbNet_create $block n[incr k]]
      odb::dbITerm_connect [$i findITerm [$t getName]] $n
    }
    set y [expr {$y + $sh}]
  }
  set x [expr {$x + [$m getWidth] + $gap}]
}
$block setDieArea [odb::new_Rect 0 0 [expr {$x + 2 * $sw}] [expr {6 * $sh}]]
foreach r {0 1 2 3} {
  odb::dbRow_create $block row$r $site [expr {2 * $sw}] [expr {($r + 1) * $sh}] \
    [expr {$r % 2 ? "MX" : "R0"}] HORIZONTAL [expr {($x - 2 * $sw) / $sw}] $sw
}
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
foreach l {Metal3 Metal4 Metal5} { make_tracks $l }
set_routing_layers -signal Metal2-Metal5
set_thread_count [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 1}]
# DRT-0073 ("No access point for INST/PIN") stops pin_access with an error
# once every instance is analysed, and no access point is kept: the log is
# read for the pins it names, then printed
set t0 [clock milliseconds]
utl::redirectStringBegin
set st [catch pin_access err]
set log [utl::redirectStringEnd]
puts -nonewline $log
set noap [dict create]
foreach {- i p} [regexp -all -inline {DRT-0073\] No access point for (\S+)/(\S+) } $log] { dict lappend noap $i $p }
if {$st && ![dict size $noap]} { puts "FAIL pin_access: pin_access stopped: $err"; exit 1 }
puts [format "pin_access: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
# access points of every instance pin; a cell fails if any pin of any
# orientation has none
set fail 0
foreach m $masters {
  set pins 0; set bad {}
  foreach o {R0 MX MY R180} {
    set i [$block findInst [$m getName]_$o]
    foreach it [$i getITerms] {
      if {[[$it getMTerm] getSigType] ne "SIGNAL"} continue
      incr pins
      set n 0
      set pn [[$it getMTerm] getName]
      if {[dict exists $noap [$i getName]] && $pn in [dict get $noap [$i getName]]} {
        set n 0
      } elseif {$st} {
        set n ?
      } else {
        set n [llength [$it getPrefAccessPoints]]
      }
      if {$n eq "0"} { lappend bad "$pn/$o" }
    }
  }
  if {[llength $bad]} {
    incr fail; puts "FAIL pin_access [$m getName]: no access point for [join $bad { }]"
  } else {
    puts "PASS pin_access [$m getName] ($pins pins in 4 orientations, [expr {$st ? "none named by DRT-0073" : "each with a preferred access point"}])"
  }
}
puts "pin_access: [expr {[llength $masters] - $fail}] passed, $fail failed"
if {$fail || ![llength $masters]} { exit 1 }
