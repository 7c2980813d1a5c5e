#!/bin/bash
# make block: the shift-register block through the HATSEL OpenROAD platform,
# then every check of the block. Prints each stage with its elapsed time and
# one PASS/FAIL line per check; ends "block: N passed, N failed" and exits 1
# on any failure; writes docs/block.md (REPORT) from the run. Everything else
# lands in build/block (BLOCK_DIR). Shared code: flow/flow_lib.sh.
#   bash flow/block.sh   (env: NUM_CORES, BLOCK_DIR, REPORT, FLOW_HOME, PDK_ROOT)
# With SC_LEF_DAMAGED=1 the flow runs on a damaged LEF copy (one pin moved)
# in build/block_damaged: the run must end in FAIL lines (report in there).
DAMAGED=${SC_LEF_DAMAGED:-0}
TARGET=block DESIGN=shiftreg CONFIG=flow/config.mk
if [ "$DAMAGED" = 1 ]; then
  : "${BLOCK_DIR:=$(cd "$(dirname "$0")/.." && pwd)/build/block_damaged}"
  : "${REPORT:=$BLOCK_DIR/block.md}"
fi
source "$(dirname "$0")/flow_lib.sh"
TB="tests/cases/shiftreg_tb.v flow/design/shiftreg.v"
CELLS=$(sed -n 's/^ *\(hs33_[a-z0-9_]*\) .*/\1/p' flow/design/shiftreg_gates.v | sort -u)
start
if [ "$DAMAGED" = 1 ]; then
  SC_LEF=$BLOCK_DIR/hs33_damaged.lef
  tclsh flow/damage_lef.tcl lef/hs33.lef "$SC_LEF" || exit 1
fi
check sim_gates sim sim_gates $TB flow/design/shiftreg_gates.v
run_orfs && signoff
# the limit guard of the sta verdict, on the same routed block (flow/slack_guard.tcl)
stage slack_guard tclsh flow/slack_guard.tcl "$DESIGN" "$RES" "$BLOCK_DIR" || grep -q '^FAIL' "$LOG/slack_guard.log" || echo "FAIL limit_block_slack: flow/slack_guard.tcl stopped (${LOG#$ROOT/}/slack_guard.log)" | tee -a "$CHK"

# ---- LEF pins against the cell GDS (KLayout): the LEF used by this run must
# pass; a copy with one pin moved off its shape must be caught
lef_pins() {
  klayout -zz -r checks/lef_vs_gds.py -rd lef="$SC_LEF" -rd gds_dir=build/gds > "$BLOCK_DIR/lef_pins.txt" 2>&1
  local st=$? np nf nm
  np=$(grep -c "^PASS" "$BLOCK_DIR/lef_pins.txt"); nf=$(grep -c "^FAIL" "$BLOCK_DIR/lef_pins.txt")
  nm=$(grep -c "^MACRO " "$SC_LEF")
  sed -n 's/^FAIL /  /p' "$BLOCK_DIR/lef_pins.txt"
  # every MACRO of the LEF must have passed (a crash part-way leaves some unchecked)
  if [ $st = 0 ] && [ "$nm" -gt 0 ] && [ "$np" = "$nm" ] && [ "$nf" = 0 ]; then echo "PASS lef_pins: $np of $nm macros, every LEF pin on its labelled Metal1 shape"
  else echo "FAIL lef_pins: $np of $nm macros pass, $nf fail (status $st)"; return 1; fi
}
check lef_pins lef_pins
if [ "$DAMAGED" != 1 ]; then
  damaged_lef() {
    tclsh flow/damage_lef.tcl lef/hs33.lef "$BLOCK_DIR/hs33_damaged.lef" || return 1
    klayout -zz -r checks/lef_vs_gds.py -rd lef="$BLOCK_DIR/hs33_damaged.lef" -rd gds_dir=build/gds | sed -n 's/^FAIL /  caught: /p' | grep caught \
      && echo "PASS damaged_lef: the moved pin is caught by the LEF-vs-GDS pin check" \
      || { echo "FAIL damaged_lef: the moved pin passes the LEF-vs-GDS pin check"; return 1; }
  }
  check damaged_lef damaged_lef
  # the masters check on two damaged copies of the routed block: the antenna
  # diode taken out, and its pin A taken off its net; both must FAIL
  masters_damaged() {
    local m=hs33_antenna o out ok=1
    env ODB="$RES/6_final.odb" MASTER=$m OUT_REMOVED="$BLOCK_DIR/damaged_removed.odb" \
      OUT_FLOATING="$BLOCK_DIR/damaged_floating.odb" openroad -no_splash -exit flow/damage_odb.tcl || return 1
    for o in removed floating; do
      out=$(env ODB="$BLOCK_DIR/damaged_$o.odb" SC_LEF="$SC_LEF" REQUIRE_ALL=1 LIB="$(lib_of tt)" \
        openroad -no_splash -exit flow/masters.tcl 2>&1 | grep "^FAIL masters: .*$m")
      if [ -n "$out" ]; then echo "  caught ($o): ${out#FAIL masters: }"; else echo "  not caught ($o)"; ok=0; fi
    done
    if [ $ok = 1 ]; then echo "PASS masters_damaged: $m taken out, and its pin taken off its net: the masters check fails on both"
    else echo "FAIL masters_damaged: the masters check passes a block with $m taken out or floating"; return 1; fi
  }
  check masters_damaged masters_damaged
fi
finish
