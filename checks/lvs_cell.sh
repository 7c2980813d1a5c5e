#!/bin/sh
# Kit LVS of one cell placed between two taps (top lvs_<cell> in lvs.gds)
# against its hand-written CDL (or CDL_FILE), renamed to the wrapper's name.
# Writes SIGNOFF_DIR/lvs/CELL.log; its last line is one of three states:
#   "LVS CELL: match"            run_lvs.py ran to the end, netlists match
#   "LVS CELL: netlists differ"  run_lvs.py ran to the end and reported a
#                                mismatch (the only state a damage guard counts)
#   "LVS CELL: ERROR ..."        the tool did not run to a comparison (missing
#                                input, crash, non-zero exit, no verdict)
#   sh checks/lvs_cell.sh CELL SIGNOFF_DIR [CDL_FILE]
c=$1; d=$2; cdl=${3:-cdl/$c.cdl}
log=$d/lvs/$c.log
mkdir -p "$d/lvs" && rm -rf "$d/lvs/$c" "$log"
verdict() { echo "LVS $c: $*" >> "$log"; }
if [ ! -f "$cdl" ]; then verdict "ERROR no CDL $cdl"; exit 0; fi
if [ ! -f "$d/lvs.gds" ]; then verdict "ERROR no layout $d/lvs.gds"; exit 0; fi
sed "s/^\.SUBCKT $c /.SUBCKT lvs_$c /I" "$cdl" > "$d/lvs/$c.cdl"
/opt/eda/bin/python "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
  --layout="$d/lvs.gds" --netlist="$d/lvs/$c.cdl" --topcell="lvs_$c" \
  --run_dir="$d/lvs/$c" --run_mode=deep > "$log" 2>&1
rc=$?
ext=$(ls "$d/lvs/$c"/*_extracted.cir 2>/dev/null | head -1)
if [ $rc -ne 0 ]; then
  verdict "ERROR run_lvs.py exited with status $rc: $(grep -m1 'ERROR   |   - ' "$log" | sed 's/.*|   - //' | cut -c1-120)"
elif [ -z "$ext" ] || ! ls "$d/lvs/$c"/*.lvsdb >/dev/null 2>&1; then
  verdict "ERROR run_lvs.py wrote no extracted netlist or lvsdb in $d/lvs/$c"
elif grep -q "^M" "$cdl"; then
  if grep -q "Comparison mode: PASS (netlists match)" "$log"; then verdict "match"
  elif grep -q "Comparison mode: FAIL (netlists do not match)" "$log"; then verdict "netlists differ"
  else verdict "ERROR run_lvs.py gave no verdict ($(grep -m1 'Outcome' "$log" | sed 's/.*| Outcome *| //' | cut -c1-80))"; fi
else
  # A cell with no device (tap, fill): KLayout compares nothing, so the check
  # is that the layout extracts no device either.
  if ! grep -q "^M\|^X\|^R\|^C\|^D\|^Q" "$ext"; then
    verdict "match (no device in layout or CDL)"
  else
    verdict "netlists differ (layout has devices, CDL has none)"
  fi
fi
