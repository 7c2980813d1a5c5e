#!/bin/sh
# Kit DRC (run_drc.py --no_density) on the two sign-off GDS: every cell alone
# between taps, and the abutment array (taps at the template's own maximum
# spacing). The sign-off GDS and the run folders are deleted first; `make
# drc` must succeed, and checks/drc_report.py must find, for each GDS, a
# report from this run with every rule table finished. (Damaged copies and a
# broken DRC pipeline: checks/mutate.tcl, checks/mutate_pipeline.tcl, which
# points DRC_B at a build folder of its own.)
B=${DRC_B:-build}
S=$B/signoff
rm -rf $S/alone.gds $S/abut.gds $S/lvs.gds $S/drc_alone $S/drc_abut $S/drc.start
mkdir -p $S
make -s drc B=$B DRC_MP=${DRC_MP:-1} > $B/signoff_drc.txt 2>&1
rc=$?
grep "^DRC\|^FAIL\|^mkarray" $B/signoff_drc.txt
for k in alone abut; do
  st=$(cat $S/drc_$k.status 2>/dev/null)
  out=$(python3 checks/drc_report.py --since $S/drc.start --status "${st:-none}" $S/drc_$k)
  case "$?" in
    0) echo "PASS drc_$k ($(echo "$out" | grep "^DRC $S"))";;
    1) echo "FAIL drc_$k: $(echo "$out" | grep -c '^DRC ') lines of violations (rules above)";;
    *) echo "FAIL drc_$k: $(echo "$out" | grep '^FAIL' | sed 's/^FAIL //')";;
  esac
done
if [ $rc -eq 0 ]; then echo "PASS drc_make (make drc exited 0)"; else echo "FAIL drc_make: make drc exited $rc (see $B/signoff_drc.txt)"; fi
grep -q "^mkarray: wrote $S/abut.gds" $B/signoff_drc.txt || echo "FAIL drc_array: mkarray did not write $S/abut.gds in this run"
