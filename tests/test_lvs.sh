#!/bin/sh
# Kit LVS (run_lvs.py --run_mode=deep) of every cell between taps against its
# hand-written CDL. The previous logs are deleted first, so a run that stops
# early cannot read yesterday's "match". Then the guards of the check itself:
#   lvs_damaged_cdl_caught   a damaged CDL (tiehi's pMOS gate moved to Y):
#                            run_lvs.py runs to the end and reports a mismatch
#   lvs_props_w_caught,      one device's W (hs33_nand2_1) or L (hs33_nor2_1)
#   lvs_props_l_caught       1 nm longer in the CDL: the KLayout deck compares
#                            W and L exactly (netgen's 1 % tolerance has its
#                            own guards in tests/test_netgen.sh): netlists differ
#   guard_lvs_crash_is_error a CDL naming no such cell (run_lvs.py crashes) and
#                            a missing lvs.gds (with a stale "match" log in
#                            place): state ERROR, never "differ" or "match"
S=build/signoff
rm -rf $S/lvs
make -s lvs > build/signoff_lvs.txt 2>&1
for c in $(tclsh tcl/list_cells.tcl); do
  l=$(tail -n 1 $S/lvs/$c.log 2>/dev/null)
  case "$l" in *": match"*) echo "PASS lvs_$c";; *) echo "FAIL lvs_$c: ${l:-no result}";; esac
done
D=build/signoff/lvs_damaged; rm -rf $D; mkdir -p $D/lvs
if [ -f $S/lvs.gds ]; then cp $S/lvs.gds $D/lvs.gds; fi
sed 's/^MP0 Y net1 VDD VDD/MP0 Y Y VDD VDD/' cdl/hs33_tiehi.cdl > $D/hs33_tiehi.cdl
if cmp -s cdl/hs33_tiehi.cdl $D/hs33_tiehi.cdl; then echo "FAIL lvs_damaged_cdl_caught: the damage did not apply to cdl/hs33_tiehi.cdl"; fi
sh checks/lvs_cell.sh hs33_tiehi $D $D/hs33_tiehi.cdl
l=$(tail -n 1 $D/lvs/hs33_tiehi.log 2>/dev/null)
case "$l" in *": netlists differ") echo "PASS lvs_damaged_cdl_caught ($l)";; *) echo "FAIL lvs_damaged_cdl_caught: ${l:-no result}";; esac
# W and L compared: one device's W or L 1 nm off, each cell in a folder of its own
for k in "w hs33_nand2_1" "l hs33_nor2_1"; do
  set -- $k; P=build/signoff/lvs_props_$1; rm -rf $P; mkdir -p $P/lvs
  [ -f $S/lvs.gds ] && cp $S/lvs.gds $P/lvs.gds
  awk -v p=$1 '!done && /^M.* sg13_hv_/ { for (i = 1; i <= NF; i++) if (index($i, p "=") == 1) {
      v = substr($i, length(p) + 2); sub(/u$/, "", v); $i = sprintf("%s=%.4fu", p, v + 0.001); done = 1 } } { print }' cdl/$2.cdl > $P/$2.cdl
  if cmp -s cdl/$2.cdl $P/$2.cdl; then echo "FAIL lvs_props_$1_caught: the damage did not apply to cdl/$2.cdl"; fi
  sh checks/lvs_cell.sh $2 $P $P/$2.cdl &
done
wait
for k in "w hs33_nand2_1" "l hs33_nor2_1"; do
  set -- $k; P=build/signoff/lvs_props_$1
  d=$(diff cdl/$2.cdl $P/$2.cdl | grep '^>' | cut -c3-)
  l=$(tail -n 1 $P/lvs/$2.log 2>/dev/null)
  case "$l" in *": netlists differ") echo "PASS lvs_props_$1_caught ($d: $l)";; *) echo "FAIL lvs_props_$1_caught: $d gave ${l:-no result}";; esac
done
# the crashing tool: a CDL whose subcircuit is not the cell, and no layout
sed 's/hs33_tiehi/hs33_nosuchcell/g' cdl/hs33_tiehi.cdl > $D/crash.cdl
sh checks/lvs_cell.sh hs33_tiehi $D $D/crash.cdl
l1=$(tail -n 1 $D/lvs/hs33_tiehi.log 2>/dev/null)
E=build/signoff/lvs_nogds; rm -rf $E; mkdir -p $E/lvs
echo "LVS hs33_tiehi: match" > $E/lvs/hs33_tiehi.log   # yesterday's log
sh checks/lvs_cell.sh hs33_tiehi $E
l2=$(tail -n 1 $E/lvs/hs33_tiehi.log 2>/dev/null)
case "$l1|$l2" in
  *": ERROR "*"|"*": ERROR "*) echo "PASS guard_lvs_crash_is_error ($l1; $l2)";;
  *) echo "FAIL guard_lvs_crash_is_error: crash gave '$l1', missing lvs.gds gave '$l2'";;
esac
