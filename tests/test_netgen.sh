#!/bin/sh
# Second opinion: netgen compares Magic's own extraction (ngspice(lvs)
# style, wells tied to VDD/VSS as the row's taps tie them) of every cell
# with its hand-written CDL. The previous outputs are deleted first; a cell
# whose extraction is missing FAILs. NETGEN_EXT / NETGEN_OUT override the
# folders (the stale-output guard in checks/mutate_pipeline.tcl uses them).
SETUP=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
X=${NETGEN_EXT:-build/ext}
D=${NETGEN_OUT:-build/netgen}; rm -rf $D; mkdir -p $D
for c in $(tclsh tcl/list_cells.tcl); do
  if [ ! -f $X/$c.lvs.spice ]; then echo "FAIL netgen_$c: no extraction $X/$c.lvs.spice"; continue; fi
  netgen -batch lvs "$X/$c.lvs.spice $c" "cdl/$c.cdl $c" $SETUP $D/$c.out > $D/$c.log 2>&1
  if grep -q "^Final result: Circuits match uniquely\|^Final result: Netlists match" $D/$c.out 2>/dev/null; then
    echo "PASS netgen_$c"
  elif [ -f $D/$c.out ] && grep -qi "^\.subckt $c " $X/$c.lvs.spice && ! grep -q "^M\|^X" cdl/$c.cdl && ! grep -q "^M\|^X" $X/$c.lvs.spice; then
    echo "PASS netgen_$c (no device in layout or CDL)"
  else
    echo "FAIL netgen_$c: $(grep '^Final result' $D/$c.out 2>/dev/null | head -1) (see $D/$c.out)"
  fi
done
