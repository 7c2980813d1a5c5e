# Shared code of the block drivers (flow/block.sh, flow/synth_block.sh):
# stages with times, PASS/FAIL checks, the platform, the ORFS run, and the
# sign-off of a routed block (CDL, masters, router DRC, kit DRC and LVS,
# OpenSTA at every corner of flow/corners.txt, routed simulation, picture),
# then the generated report. Sourced after setting:
#   TARGET (make target), DESIGN (top module), CONFIG (ORFS DESIGN_CONFIG)
# and optionally BLOCK_DIR, REPORT (default docs/TARGET.md), SC_LEF,
# SLEW_CORNER (the corner whose input-pin slews the report gives).
set -u
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
# Yosys's abc hangs with a long TMPDIR (kit NOTES)
export TMPDIR=/tmp OMP_NUM_THREADS=1
: "${NUM_CORES:=$(nproc)}"
: "${BLOCK_DIR:=$ROOT/build/$TARGET}"
: "${REPORT:=$ROOT/docs/$TARGET.md}"
: "${SC_LEF:=$ROOT/lef/hs33.lef}"
PY=/opt/eda/bin/python
KIT=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
PLATFORM_DIR=$ROOT/build/platform
WORK=$BLOCK_DIR/work
RES=$WORK/results/hs33/$DESIGN/base
LOG=$BLOCK_DIR/logs
CHK=$BLOCK_DIR/checks.txt
TIMES=$BLOCK_DIR/times.txt
mkdir -p "$BLOCK_DIR" "$LOG"
: > "$CHK"; : > "$TIMES"
T0=$(date +%s.%N)

# the Liberty of a corner, from flow/corners.txt (NAME FILE ROLE)
lib_of() { awk -v c="$1" '$1 == c { print $2 }' flow/corners.txt; }
CORNER_NAMES=$(awk '!/^#/ && NF { print $1 }' flow/corners.txt)

elapsed() { printf '%.1f' "$(echo "$(date +%s.%N) - $T0" | bc)"; }
# stage NAME CMD...: run, time, log to $LOG/NAME.log; PASS/FAIL lines of
# the command are echoed and kept in $CHK
stage() {
  local name=$1; shift
  local t; t=$(date +%s.%N)
  echo "== $name (at $(elapsed) s)"
  "$@" > "$LOG/$name.log" 2>&1
  local rc=$?
  grep -E '^(PASS|FAIL) ' "$LOG/$name.log" | tee -a "$CHK"
  local dt; dt=$(echo "$(date +%s.%N) - $t" | bc)
  printf '%s %.1f\n' "$name" "$dt" >> "$TIMES"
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

# ---- inputs: the library views a block needs; CELLS: cells it names
inputs() {
  local ok=1 c f
  for c in $CORNER_NAMES; do f=$(lib_of "$c"); [ -s "$f" ] || { echo "missing $f (corner $c, flow/corners.txt)"; ok=0; }; done
  for f in lef/hs33.lef verilog/hs33.v; do [ -s "$f" ] || { echo "missing $f"; ok=0; }; done
  for c in $(grep -o '^MACRO \S*' lef/hs33.lef | cut -d' ' -f2); do
    [ -s build/gds/$c.gds ] || { echo "missing build/gds/$c.gds (make cells)"; ok=0; }
  done
  for c in ${CELLS:-}; do
    grep -q "^MACRO $c\$" lef/hs33.lef || { echo "no $c in lef/hs33.lef"; ok=0; }
    for f in $CORNER_NAMES; do grep -q "cell ($c)" "$(lib_of "$f")" || { echo "no $c in $(lib_of "$f")"; ok=0; }; done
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
start() {
  echo "$TARGET: $DESIGN, NUM_CORES=$NUM_CORES, results in ${BLOCK_DIR#$ROOT/}"
  stage inputs inputs || { echo "$TARGET: library views missing, stopping"; cat "$LOG/inputs.log"; exit 1; }
  stage platform platform || exit 1
  sed 's/^/   /' "$PLATFORM_DIR/hatsel_platform.txt"
}

# sim NAME FILES...: an Icarus test bench (FILES: bench, reference, netlist)
# with the cell models; SIM_DEFINES: -D options
sim() {
  local name=$1; shift
  iverilog -g2005 ${SIM_DEFINES:-} -o "$BLOCK_DIR/$name.vvp" "$@" verilog/hs33.v || return 1
  vvp -n "$BLOCK_DIR/$name.vvp" > "$BLOCK_DIR/$name.out"
  sed "s/^\(PASS\|FAIL\) /\1 $name: /" "$BLOCK_DIR/$name.out"
  grep -q " 0 failed" "$BLOCK_DIR/$name.out"
}

# ---- OpenROAD flow, stage by stage, fresh work dir (the times are a full
# run). STAGES: ORFS targets; after synth use the do-STAGE targets (a
# netlist copied in never leaves the file synth's own rule checks for).
ORFS=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/$CONFIG" WORK_HOME="$WORK" NUM_CORES="$NUM_CORES")
orfs() { "${ORFS[@]}" SC_LEF="$SC_LEF" "$@"; }
run_orfs() {
  rm -rf "$WORK"
  local s i=0
  for s in synth do-floorplan do-place do-cts do-route do-finish do-gds; do
    i=$((i + 1)); echo "   ORFS stage $i of 7: ${s#do-}"
    stage "orfs_${s#do-}" orfs "$s" || { echo "FAIL orfs_${s#do-}" | tee -a "$CHK"; return 1; }
  done
}

# ---- sign-off of the routed block (after run_orfs); TB: its test bench
# files (bench and reference model)
signoff() {
  [ -s "$RES/6_final.gds" ] || { echo "FAIL finish: no $RES/6_final.gds" | tee -a "$CHK"; return 1; }
  check cdl cdl
  stage masters env ODB="$RES/6_final.odb" SC_LEF="$SC_LEF" REQUIRE_ALL="${REQUIRE_ALL:-1}" LIB="$(lib_of tt)" openroad -no_splash -exit flow/masters.tcl
  grep -E "^(area:|master )" "$LOG/masters.log"
  check route_drc route_drc
  check kit_drc kit_drc
  stage kit_lvs kit_lvs
  if grep -q "Netlists match" "$LOG/kit_lvs.log"; then echo "PASS kit_lvs: run_lvs.py --run_mode=deep, netlists match" | tee -a "$CHK"
  else echo "FAIL kit_lvs: netlists do not match (see ${LOG#$ROOT/}/kit_lvs.log)" | tee -a "$CHK"; fi
  sta_corners
  check sim_routed sim sim_routed $TB "$RES/6_final.v"
  stage picture klayout -zz -r flow/render.py -rd gds="$RES/6_final.gds" -rd out="$BLOCK_DIR/$DESIGN.png" -rd size=800
}
# CDL with fillers and taps, against the library's hand-written CDL (top
# cell only: the library's subcircuits are appended for the LVS)
cdl() {
  env ODB="$RES/6_final.odb" MASTERS_CDL="$PLATFORM_DIR/cdl/hs33.cdl" OUT="$BLOCK_DIR/${DESIGN}_top.cdl" \
    openroad -no_splash -exit flow/cdl.tcl || return 1
  cat "$BLOCK_DIR/${DESIGN}_top.cdl" "$PLATFORM_DIR/cdl/hs33.cdl" > "$BLOCK_DIR/$DESIGN.cdl"
  local n; n=$(grep -c '^X' "$BLOCK_DIR/${DESIGN}_top.cdl")
  echo "PASS cdl: $n instances with fillers and taps, + library subcircuits"
}
# detailed-route DRC: the router's final count and its report
route_drc() {
  local n last
  n=$(grep "violation type:" "$WORK/reports/hs33/$DESIGN/base/5_route_drc.rpt" 2>/dev/null | wc -l)
  last=$(grep -h "Number of violations" "$WORK/logs/hs33/$DESIGN/base/5_2_route.log" | tail -1)
  echo "router: ${last:-no count in the log}; 5_route_drc.rpt: $n"
  if [ "$n" = 0 ] && ! echo "$last" | grep -qv "= 0"; then echo "PASS route_drc: 0 violations"; else echo "FAIL route_drc: $n violations"; return 1; fi
}
kit_drc() {
  rm -rf "$BLOCK_DIR/drc"; touch "$BLOCK_DIR/drc.start"
  $PY "$KIT/drc/run_drc.py" --path="$RES/6_final.gds" --topcell="$DESIGN" --run_dir="$BLOCK_DIR/drc" --no_density
  local st=$? out
  # a fresh report from this run, every rule table finished, the tool's status
  out=$(python3 checks/drc_report.py --since "$BLOCK_DIR/drc.start" --status $st "$BLOCK_DIR/drc") \
    && echo "PASS kit_drc: run_drc.py --no_density, every rule table run, 0 violations" \
    || { echo "$out" | grep "^DRC\|^FAIL" | sed 's/^FAIL /  /'; echo "FAIL kit_drc: $(echo "$out" | tail -n 1)"; return 1; }
}
kit_lvs() {
  rm -rf "$BLOCK_DIR/lvs"
  python3 flow/flatten_cdl.py "$BLOCK_DIR/$DESIGN.cdl" "$DESIGN" "$BLOCK_DIR/${DESIGN}_flat.cdl" || return 1
  $PY "$KIT/lvs/run_lvs.py" --layout="$RES/6_final.gds" --netlist="$BLOCK_DIR/${DESIGN}_flat.cdl" --topcell="$DESIGN" \
    --run_dir="$BLOCK_DIR/lvs" --run_mode=deep
}
# OpenSTA on the routed netlist + SPEF at every corner of flow/corners.txt:
# setup and hold at each; a negative slack anywhere fails that corner. At
# SLEW_CORNER (set by the driver) the same run writes every input pin's
# slew (flow/slews_sta.tcl): the report's section and the slews check.
sta_corners() {
  local c w e sl
  for c in $CORNER_NAMES; do
    sl=
    if [ "$c" = "${SLEW_CORNER:-}" ]; then sl=$BLOCK_DIR/slews_$c.txt; rm -f "$sl" "$BLOCK_DIR/extra_slews.md"; fi
    stage "sta_$c" env ${sl:+SLEWS="$sl"} LIB="$ROOT/$(lib_of "$c")" CORNER="$c" DESIGN="$DESIGN" RESULTS="$RES" sta -no_splash -exit flow/sta.tcl
    w=$(grep -c "^Warning" "$LOG/sta_$c.log"); e=$(grep -c "^Error" "$LOG/sta_$c.log")
    grep -q "^\(PASS\|FAIL\) sta_$c" "$LOG/sta_$c.log" || echo "FAIL sta_$c: no slack reported" | tee -a "$CHK"
    [ "$w$e" = 00 ] && echo "PASS sta_${c}_read: Liberty, netlist, SDC, SPEF read with no warning" | tee -a "$CHK" \
      || echo "FAIL sta_${c}_read: $w warnings, $e errors" | tee -a "$CHK"
    [ -z "$sl" ] || check slews slews "$sl" "$c"
  done
}
# slews DUMP CORNER: the input-pin slews counted against 6_final.v, checked,
# and written as the report's section $BLOCK_DIR/extra_slews.md
slews() {
  tclsh flow/slews.tcl "$1" "$RES/6_final.v" "$(lib_of "$2")" "$RES/6_final.spef" "$2" "$BLOCK_DIR/extra_slews.md"
}

# ---- the end: times, counts, the generated report; exit 1 on any FAIL
finish() {
  printf 'total %.1f\n' "$(echo "$(date +%s.%N) - $T0" | bc)" >> "$TIMES"
  echo "== times (NUM_CORES=$NUM_CORES)"
  awk '{ printf "   %-14s %7.1f s\n", $1, $2 }' "$TIMES"
  cp "$TIMES" "$BLOCK_DIR/times_$NUM_CORES.txt"
  local np nf
  np=$(grep -c "^PASS" "$CHK"); nf=$(grep -c "^FAIL" "$CHK")
  echo "$np passed, $nf failed" > "$BLOCK_DIR/summary.txt"
  if tclsh flow/report.tcl "$TARGET" "$DESIGN" "$BLOCK_DIR" "$REPORT"; then echo "report: ${REPORT#$ROOT/}"
  else echo "FAIL report: ${REPORT#$ROOT/} not written"; nf=$((nf + 1)); fi
  echo "$TARGET: $np passed, $nf failed"
  [ "$nf" = 0 ]
}
