#!/bin/bash
# make block: the shift-register block through the HATSEL OpenROAD platform,
# then every check of the block. Prints each stage with its elapsed time and
# one PASS/FAIL line per check; ends "block: N passed, N failed" and exits 1
# on any failure. Everything lands in build/block (BLOCK_DIR).
#   bash flow/block.sh            (env: NUM_CORES, BLOCK_DIR, FLOW_HOME, PDK_ROOT)
# With SC_LEF_DAMAGED=1 the flow runs on a damaged LEF copy (one pin moved)
# in build/block_damaged: the run must end in FAIL lines.
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
: "${NUM_CORES:=$(nproc)}"
DAMAGED=${SC_LEF_DAMAGED:-0}
if [ "$DAMAGED" = 1 ]; then : "${BLOCK_DIR:=$ROOT/build/block_damaged}"; else : "${BLOCK_DIR:=$ROOT/build/block}"; fi
PY=/opt/eda/bin/python
KIT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
PLATFORM_DIR=$ROOT/build/block/platform
WORK=$BLOCK_DIR/work
RES=$WORK/results/hs33/shiftreg/base
LOG=$BLOCK_DIR/logs
CHK=$BLOCK_DIR/checks.txt
SC_LEF=$ROOT/lef/hs33.lef
mkdir -p "$BLOCK_DIR" "$LOG"
: > "$CHK"
T0=$(date +%s.%N)
STAGE_T=()

# stage NAME CMD...: run, time, log to $LOG/NAME.log; PASS/FAIL lines of
# the command are echoed and kept in $CHK
stage() {
  local name=$1; shift
  local t=$(date +%s.%N)
  echo "== $name"
  "$@" > "$LOG/$name.log" 2>&1
  local rc=$?
  grep -E '^(PASS|FAIL) ' "$LOG/$name.log" | tee -a "$CHK"
  local dt=$(echo "$(date +%s.%N) - $t" | bc)
  STAGE_T+=("$(printf '%-14s %7.1f s' "$name" "$dt")")
  printf -- '-- %s: %.1f s (exit %d, log %s)\n' "$name" "$dt" "$rc" "${LOG#$ROOT/}/$name.log"
  return $rc
}
# check NAME CMD...: a stage whose exit status is the verdict (one line)
check() {
  local name=$1; shift
  if stage "$name" "$@"; then
    grep -q "^PASS $name" "$LOG/$name.log" || echo "PASS $name" | tee -a "$CHK"
  else
    grep -q "^FAIL $name" "$LOG/$name.log" || echo "FAIL $name (see ${LOG#$ROOT/}/$name.log)" | tee -a "$CHK"
  fi
}

# ---- inputs: the library views the block needs
inputs() {
  local ok=1
  for f in lib/hs33_tt_3p30V_25C.lib lib/hs33_ss_3p00V_125C.lib lef/hs33.lef verilog/hs33.v; do
    [ -s "$f" ] || { echo "missing $f"; ok=0; }
  done
  for c in $(grep -o '^MACRO \S*' lef/hs33.lef | cut -d' ' -f2); do
    [ -s build/gds/$c.gds ] || { echo "missing build/gds/$c.gds (make cells)"; ok=0; }
  done
  for c in $(sed -n 's/^ *\(hs33_[a-z0-9_]*\) .*/\1/p' flow/design/shiftreg_gates.v | sort -u); do
    grep -q "^MACRO $c\$" lef/hs33.lef || { echo "no $c in lef/hs33.lef"; ok=0; }
    grep -q "cell ($c)" lib/hs33_tt_3p30V_25C.lib || { echo "no $c in lib/hs33_tt_3p30V_25C.lib"; ok=0; }
    grep -q "cell ($c)" lib/hs33_ss_3p00V_125C.lib || { echo "no $c in lib/hs33_ss_3p00V_125C.lib"; ok=0; }
    grep -q "module $c " verilog/hs33.v || { echo "no $c in verilog/hs33.v"; ok=0; }
  done
  [ $ok = 1 ] && echo "PASS inputs: library views present" || echo "FAIL inputs: library views missing"
  [ $ok = 1 ]
}

# ---- the platform (copied from FLOW_HOME, library names changed)
platform() {
  tclsh flow/platform.tcl "$FLOW_HOME/platforms/ihp-sg13g2" "$PLATFORM_DIR" || return 1
  # no kit standard-cell file may be named by the platform or its scripts
  if grep -rn "sg13g2_stdcell\|CoreSite" "$PLATFORM_DIR"/*.mk "$PLATFORM_DIR"/*.tcl "$PLATFORM_DIR"/*.v; then
    echo "FAIL platform: kit standard-cell names left in the platform"; return 1
  fi
  echo "PASS platform: no sg13g2_stdcell / CoreSite in config.mk and scripts"
}

sim() {  # sim NAME NETLIST: the test cases on a netlist of module shiftreg
  local name=$1 net=$2
  iverilog -g2005 -o "$BLOCK_DIR/$name.vvp" tests/cases/shiftreg_tb.v flow/design/shiftreg.v "$net" verilog/hs33.v || return 1
  vvp -n "$BLOCK_DIR/$name.vvp" > "$BLOCK_DIR/$name.out"
  sed "s/^\(PASS\|FAIL\) /\1 $name: /" "$BLOCK_DIR/$name.out"
  grep -q " 0 failed" "$BLOCK_DIR/$name.out"
}

ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES="$NUM_CORES")
orfs() { "${ORFS[@]}" SC_LEF="$SC_LEF" "$@"; }

echo "block: NUM_CORES=$NUM_CORES, results in ${BLOCK_DIR#$ROOT/}"
stage inputs inputs || { echo "block: library views missing, stopping (see ${LOG#$ROOT/}/inputs.log)"; cat "$LOG/inputs.log"; exit 1; }
stage platform platform || exit 1
if [ "$DAMAGED" = 1 ]; then
  SC_LEF=$BLOCK_DIR/hs33_damaged.lef
  tclsh flow/damage_lef.tcl lef/hs33.lef "$SC_LEF" || exit 1
fi
check sim_gates sim sim_gates flow/design/shiftreg_gates.v

# ---- OpenROAD flow, stage by stage (fresh work dir: the times are a full run)
rm -rf "$WORK"
# synth (here: the netlist copied in) never leaves the file its own rule
# checks for, so later targets would redo everything: after it, use the
# flow's do-STAGE targets (run a stage without checking dependencies)
for s in synth do-floorplan do-place do-cts do-route do-finish do-gds; do
  stage "orfs_${s#do-}" orfs "$s" || { echo "FAIL orfs_${s#do-}" | tee -a "$CHK"; break; }
done

if [ -s "$RES/6_final.gds" ]; then
  # CDL with fillers and taps, against the library's hand-written CDL
  # (top cell only: the library's subcircuits are appended for the LVS)
  cdl() {
    env ODB="$RES/6_final.odb" MASTERS_CDL="$PLATFORM_DIR/cdl/hs33.cdl" OUT="$BLOCK_DIR/shiftreg_top.cdl" \
      openroad -no_splash -exit flow/cdl.tcl || return 1
    cat "$BLOCK_DIR/shiftreg_top.cdl" "$PLATFORM_DIR/cdl/hs33.cdl" > "$BLOCK_DIR/shiftreg.cdl"
    local n; n=$(grep -c '^X' "$BLOCK_DIR/shiftreg_top.cdl")
    echo "PASS cdl: $n instances with fillers and taps, + library subcircuits"
  }
  check cdl cdl
  stage masters env ODB="$RES/6_final.odb" SC_LEF="$SC_LEF" openroad -no_splash -exit flow/masters.tcl
  grep -E "^(area:|master )" "$LOG/masters.log"
  # detailed-route DRC: the router's final count and its report
  route_drc() {
    local n; n=$(grep "violation type:" "$WORK/reports/hs33/shiftreg/base/5_route_drc.rpt" 2>/dev/null | wc -l)
    local last; last=$(grep -h "Number of violations" "$WORK/logs/hs33/shiftreg/base/5_2_route.log" | tail -1)
    echo "router: ${last:-no count in the log}; 5_route_drc.rpt: $n"
    if [ "$n" = 0 ] && ! echo "$last" | grep -qv "= 0"; then echo "PASS route_drc: 0 violations"; else echo "FAIL route_drc: $n violations"; return 1; fi
  }
  check route_drc route_drc
  kit_drc() {
    rm -rf "$BLOCK_DIR/drc"; touch "$BLOCK_DIR/drc.start"
    $PY "$KIT/drc/run_drc.py" --path="$RES/6_final.gds" --topcell=shiftreg --run_dir="$BLOCK_DIR/drc" --no_density
    local st=$? out
    # a fresh report from this run, every rule table finished, the tool's status
    out=$(python3 checks/drc_report.py --since "$BLOCK_DIR/drc.start" --status $st "$BLOCK_DIR/drc") \
      && echo "PASS kit_drc: run_drc.py --no_density, every rule table run, 0 violations" \
      || { echo "$out" | grep "^DRC\|^FAIL" | sed 's/^FAIL /  /'; echo "FAIL kit_drc: $(echo "$out" | tail -n 1)"; return 1; }
  }
  check kit_drc kit_drc
  kit_lvs() {
    rm -rf "$BLOCK_DIR/lvs"
    python3 flow/flatten_cdl.py "$BLOCK_DIR/shiftreg.cdl" shiftreg "$BLOCK_DIR/shiftreg_flat.cdl" || return 1
    $PY "$KIT/lvs/run_lvs.py" --layout="$RES/6_final.gds" --netlist="$BLOCK_DIR/shiftreg_flat.cdl" --topcell=shiftreg \
      --run_dir="$BLOCK_DIR/lvs" --run_mode=deep
  }
  stage kit_lvs kit_lvs
  if grep -q "Netlists match" "$LOG/kit_lvs.log"; then echo "PASS kit_lvs: run_lvs.py --run_mode=deep, netlists match" | tee -a "$CHK"
  else echo "FAIL kit_lvs: netlists do not match (see ${LOG#$ROOT/}/kit_lvs.log)" | tee -a "$CHK"; fi
  for c in tt ss; do
    pvt=$([ $c = tt ] && echo tt_3p30V_25C || echo ss_3p00V_125C)
    stage "sta_$c" env LIB="$ROOT/lib/hs33_$pvt.lib" CORNER=$c RESULTS="$RES" sta -no_splash -exit flow/sta.tcl
    w=$(grep -c "^Warning" "$LOG/sta_$c.log"); e=$(grep -c "^Error" "$LOG/sta_$c.log")
    grep -q "^\(PASS\|FAIL\) sta_$c" "$LOG/sta_$c.log" || echo "FAIL sta_$c: no slack reported" | tee -a "$CHK"
    [ "$w$e" = 00 ] && echo "PASS sta_${c}_read: Liberty, netlist, SDC, SPEF read with no warning" | tee -a "$CHK" \
      || echo "FAIL sta_${c}_read: $w warnings, $e errors" | tee -a "$CHK"
  done
  check sim_routed sim sim_routed "$RES/6_final.v"
  stage picture klayout -zz -r flow/render.py -rd gds="$RES/6_final.gds" -rd out="$BLOCK_DIR/shiftreg.png" -rd size=800
else
  echo "FAIL finish: no $RES/6_final.gds" | tee -a "$CHK"
fi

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
fi

dt=$(echo "$(date +%s.%N) - $T0" | bc)
echo "== times (NUM_CORES=$NUM_CORES)"
printf '   %s\n' "${STAGE_T[@]}"
printf '   %-14s %7.1f s\n' total "$dt"
np=$(grep -c "^PASS" "$CHK"); nf=$(grep -c "^FAIL" "$CHK")
{ printf '   %s\n' "${STAGE_T[@]}"; printf '   %-14s %7.1f s\n' total "$dt"; } > "$BLOCK_DIR/times_$NUM_CORES.txt"
echo "block: $np passed, $nf failed"
[ "$nf" = 0 ]
