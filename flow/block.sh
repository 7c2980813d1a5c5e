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
TARGET=block DESIGN=shiftreg CONFIG=flow/config.mk SLEW_CORNER=tt
if [ "$DAMAGED" = 1 ]; then
  : "${BLOCK_DIR:=$(cd "$(dirname "$0")/.." && pwd)/build/block_damaged}"
  : "${REPORT:=$BLOCK_DIR/block.md}"
fi
source "$(dirname "$0")/flow_lib.sh"
TB="tests/cases/shiftreg_tb.v flow/design/shiftreg.v"
CELLS=$(sed -n 's/^ *\(hs33_[a-z0-9_]*\) .*/\1/p' flow/design/shiftreg_gates.v | sort -u)
start
# no section or slews of an earlier run may reach this run's report
rm -f "$BLOCK_DIR"/extra_*.md "$BLOCK_DIR"/slews_*.txt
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
  # the slews check on damaged inputs, each must FAIL: OpenSTA without the
  # SPEF (as written, and with this run's SPEF named in it: its nets'
  # drivers unannotated), one pin left out of the dump (a wrong count), one
  # slew 0, a dump of an older SPEF; the undamaged dump must PASS the same call
  slews_damaged() {
    local d=$BLOCK_DIR/slews_damaged dump=$BLOCK_DIR/slews_tt.txt lib k out ok=1
    lib=$(lib_of tt)
    [ -s "$dump" ] || { echo "FAIL slews_damaged: no $dump to damage"; return 1; }
    rm -rf "$d"; mkdir -p "$d"
    printf 'read_liberty %s\nread_verilog %s\nlink_design %s\nread_sdc %s\nsource flow/slews_sta.tcl\n' \
      "$ROOT/$lib" "$RES/6_final.v" "$DESIGN" "$RES/6_final.sdc" > "$d/nospef.tcl"
    env SLEWS="$d/nospef.txt" LIB="$ROOT/$lib" sta -no_splash -exit "$d/nospef.tcl" > "$d/nospef.log" 2>&1
    awk '/^pin / && !n++ { next } 1' "$dump" > "$d/pin_left_out.txt"
    awk '/^pin / && !n++ { $NF = 0 } 1' "$dump" > "$d/slew_zero.txt"
    awk 'NR == FNR { if ($1 == "spef") s = $0; next } $1 == "spef" { $0 = s } 1' "$dump" "$d/nospef.txt" > "$d/unannotated.txt"
    awk '$1 == "spef" { $3 -= 60 } 1' "$dump" > "$d/stale.txt"
    tclsh flow/slews.tcl "$dump" "$RES/6_final.v" "$lib" "$RES/6_final.spef" tt "" | grep -q "^PASS slews:" \
      || { echo "FAIL slews_damaged: the undamaged dump does not pass"; return 1; }
    for k in nospef unannotated pin_left_out slew_zero stale; do
      out=$(tclsh flow/slews.tcl "$d/$k.txt" "$RES/6_final.v" "$lib" "$RES/6_final.spef" tt "" | grep "^FAIL slews:")
      if [ -n "$out" ]; then echo "  caught ($k): ${out#FAIL slews: }"; else echo "  not caught ($k)"; ok=0; fi
    done
    if [ $ok = 1 ]; then echo "PASS slews_damaged: no SPEF read (named or not), a pin left out, a slew 0, a stale dump: the slews check fails on each"
    else echo "FAIL slews_damaged: the slews check passes a damaged dump"; return 1; fi
  }
  check slews_damaged slews_damaged
fi
finish
