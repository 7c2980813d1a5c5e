# Damaged copies of a routed block's database for the masters check's
# negative test (flow/block.sh masters_damaged): in OUT_REMOVED every
# instance of MASTER is taken out; in OUT_FLOATING every instance stays but
# its input pins are taken off their nets. flow/masters.tcl must FAIL on both.
#   openroad -exit flow/damage_odb.tcl   (env: ODB, MASTER, OUT_REMOVED, OUT_FLOATING)
set m $::env(MASTER)
read_db $::env(ODB)
set block [ord::get_db_block]
set insts {}
foreach inst [$block getInsts] { if {[[$inst getMaster] getName] eq $m} { lappend insts $inst } }
if {![llength $insts]} { puts "damage_odb: no instance of $m in $::env(ODB)"; exit 1 }
set pins {}
foreach inst $insts {
  $inst setDoNotTouch 0   ;# the flow's dont_touch (flow/dont_touch.tcl) forbids the edit
  foreach it [$inst getITerms] {
    set mt [$it getMTerm]
    if {[$mt getSigType] in {POWER GROUND} || [$mt getIoType] ne "INPUT" || [$it getNet] eq "NULL"} continue
    $it disconnect
    lappend pins [$inst getName]/[$mt getName]
  }
}
if {![llength $pins]} { puts "damage_odb: no connected input pin on the instances of $m"; exit 1 }
write_db $::env(OUT_FLOATING)
puts "damage_odb: $::env(OUT_FLOATING): input pins taken off their nets: [join $pins { }]"
set names {}
foreach inst $insts { lappend names [$inst getName]; odb::dbInst_destroy $inst }
write_db $::env(OUT_REMOVED)
puts "damage_odb: $::env(OUT_REMOVED): instances of $m taken out: [join $names { }]"
