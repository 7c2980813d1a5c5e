#!/bin/sh
# Views: LEF content checks, LEF pins against the GDS (every macro), and
# every LEF and Verilog file regenerated from source equals the committed
# one. Guard: lef_vs_gds.py on a GDS folder where one cell's top cell is
# missing must FAIL that cell and still check every other macro.
. tests/lib.sh
must lef_check tclsh tests/lef_check.tcl
must lefgds klayout -zz -r checks/lef_vs_gds.py -rd lef=lef/hs33.lef -rd gds_dir=build/gds
R=build/regen; rm -rf $R; mkdir -p $R
HATSEL_VIEWS=$R make -s views > $R/log 2>&1 || echo "FAIL views_regenerate: make views failed (see $R/log)"
for d in lef verilog; do
  for f in $d/*; do
    if [ ! -f $R/$f ]; then echo "FAIL regen_$f: not regenerated"; continue; fi
    if cmp -s $f $R/$f; then echo "PASS regen_$f"; else echo "FAIL regen_$f: differs from source:"; diff $f $R/$f | head -5; fi
  done
done
# internal Metal2 inside the band the template allows (power-grid via landings)
band=$(echo 'source tcl/hatsel.tcl; hatsel::tpl::derive; puts "ylo=[hatsel::tpl::val m2_ylo] yhi=[hatsel::tpl::val m2_yhi] w=[hatsel::rules::get m2_w]"' | tclsh) \
  || echo "FAIL m2_band: the template's Metal2 band could not be read"
eval "$band"
must m2_band klayout -zz -r tests/m2_band.py -rd gds_dir=build/gds -rd ylo=$ylo -rd yhi=$yhi -rd w=$w

# guard: one cell's GDS without its top cell (renamed)
G=build/views_guard; rm -rf $G; mkdir -p $G
for f in build/gds/*.gds; do ln -s ../../$f $G/; done
victim=$(tclsh tcl/list_cells.tcl | awk '{print $1}')
rm $G/$victim.gds
/opt/eda/bin/python3 -c "
import klayout.db as db, sys
ly = db.Layout(); ly.read('build/gds/$victim.gds')
ly.cell('$victim').name = '${victim}_renamed'; ly.write('$G/$victim.gds')" \
  || echo "FAIL guard_lefgds_no_topcell: could not make the damaged GDS"
out=$(klayout -zz -r checks/lef_vs_gds.py -rd lef=lef/hs33.lef -rd gds_dir=$G 2>&1); st=$?
nm=$(grep -c "^MACRO " lef/hs33.lef); np=$(echo "$out" | grep -c "^PASS lefgds_")
if [ $st -ne 0 ] && echo "$out" | grep -q "^FAIL lefgds_$victim: .*no cell named" && [ "$np" = $((nm - 1)) ]; then
  echo "PASS guard_lefgds_no_topcell ($victim FAILs, the other $np of $nm macros still checked, exit $st)"
else
  echo "FAIL guard_lefgds_no_topcell: exit $st, $np of $nm macros pass; $(echo "$out" | grep "lefgds_$victim" | head -1)"
fi
