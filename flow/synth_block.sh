#!/bin/bash
# make synth-block: flow/design/sensif.v (a sensor interface: SPI slave,
# register file, event counter) synthesized by ORFS onto HATSEL, placed,
# routed and signed off like the shift register (flow/flow_lib.sh), and the
# same RTL synthesized onto the kit's sg13g2_stdcell with the kit's own
# ihp-sg13g2 platform for the area comparison. Prints stages with elapsed
# times and PASS/FAIL lines; ends "synth-block: N passed, N failed"; writes
# docs/synth_block.md (REPORT) from the run; the rest lands in
# build/synth-block (BLOCK_DIR).
#   bash flow/synth_block.sh   (env: NUM_CORES, BLOCK_DIR, REPORT, FLOW_HOME, PDK_ROOT)
TARGET=synth-block DESIGN=sensif CONFIG=flow/sensif.mk
: "${REPORT:=$(cd "$(dirname "$0")/.." && pwd)/docs/synth_block.md}"
source "$(dirname "$0")/flow_lib.sh"
TB=flow/design/sensif_tb.v
MIN_CELLS=300
start
rm -f "$BLOCK_DIR"/extra_*.md
# the platform decides the reset style and the clock gate (flow/sensif.mk);
# the kit run gets the same RTL (its map file needs OPENROAD_CLKGATE defined)
has() { grep -q "^export HATSEL_HAS_$1 ?= 1" "$PLATFORM_DIR/config.mk"; }
DEFINES="$(has DFRBP && echo -DHATSEL_ASYNC_RESET) $(has LGCP && echo -DHATSEL_CLKGATE)"
DEFINES=$(echo $DEFINES)
KIT_DEFINES=$(echo $DEFINES $(has LGCP && echo -DOPENROAD_CLKGATE))
RTL_SIM="flow/design/sensif.v $(has LGCP && echo "$PLATFORM_DIR/cells_clkgate.v")"
echo "   RTL defines: ${DEFINES:-none (synchronous reset, no clock gate: the library has neither hs33_dfrbp_1 nor hs33_lgcp_1)}"

SIM_DEFINES=$DEFINES
check sim_rtl sim sim_rtl $TB $RTL_SIM

# synthesis statistics (Yosys stat): "COUNT AREA cells" and "Chip area"
stat_cells() { awk '$NF == "cells" { print $1 }' "$1"; }
stat_area() { sed -n "s/^ *Chip area for module .*: //p" "$1"; }
STAT=$WORK/reports/hs33/$DESIGN/base/synth_stat.txt
if run_orfs; then
  synth_cells() {
    local n; n=$(stat_cells "$STAT")
    [ -n "$n" ] && [ "$n" -ge $MIN_CELLS ] && echo "PASS synth_cells: $n cells after synthesis (at least $MIN_CELLS), area $(stat_area "$STAT") um2" \
      || { echo "FAIL synth_cells: ${n:-no} cells after synthesis, want at least $MIN_CELLS"; return 1; }
  }
  check synth_cells synth_cells
  # ABC is offered every combinational cell of the typ Liberty but the
  # platform's DONT_USE_CELLS: its command line in the Yosys log says which
  # Liberty and which -dont_use it got; the netlist says what it picked
  abc_cells() {
    local ylog=$WORK/logs/hs33/$DESIGN/base/1_2_yosys.log net=$WORK/results/hs33/$DESIGN/base/1_2_yosys.v
    local line lib du want offered used unused
    line=$(grep -m1 "^abc .*-liberty" "$ylog") || { echo "FAIL abc_cells: no abc command in $ylog"; return 1; }
    lib=$(echo "$line" | grep -o -- "-liberty [^ ]*" | cut -d' ' -f2)
    du=$(echo "$line" | grep -o -- "-dont_use [^ ]*" | cut -d' ' -f2 | sort | xargs)
    want=$(sed -n 's/^export DONT_USE_CELLS ?= //p' "$PLATFORM_DIR/config.mk" | tr ' ' '\n' | grep . | sort | xargs)
    [ "$lib" = "$ROOT/$(lib_of tt)" ] || { echo "FAIL abc_cells: ABC read $lib, want $ROOT/$(lib_of tt)"; return 1; }
    [ "$du" = "$want" ] || { echo "FAIL abc_cells: ABC dont_use '$du', the platform's DONT_USE_CELLS '$want'"; return 1; }
    offered=$(awk '/^[ \t]*cell[ \t]*\(/{c=$0; gsub(/.*\([ \t]*"?|"?[ \t]*\).*/,"",c)} /function[ \t]*:/{fn[c]=1}
      /^[ \t]*(ff|latch|statetable)[ \t]*\(/{seq[c]=1} END{for(c in fn) if(!seq[c]) print c}' "$lib" | sort | grep -vxF -f <(echo "$want" | tr ' ' '\n' | grep .))
    used=""; unused=""
    for c in $offered; do grep -q "^ *$c " "$net" && used="$used $c" || unused="$unused $c"; done
    echo "PASS abc_cells: ABC offered $(echo $offered | wc -w) logic cells of $(basename "$lib") (dont_use only the platform's: $du), picked $(echo $used | wc -w):$used; not picked:$unused"
  }
  check abc_cells abc_cells
  check sim_synth sim sim_synth $TB "$WORK/results/hs33/$DESIGN/base/1_2_yosys.v"
  if has DFRBP; then
    reset_flops() {
      local n; n=$(grep -c "^ *hs33_dfrbp_1 " "$WORK/results/hs33/$DESIGN/base/1_2_yosys.v")
      [ "$n" -gt 0 ] && echo "PASS reset_flops: $n hs33_dfrbp_1 for the RTL's asynchronous reset" \
        || { echo "FAIL reset_flops: the RTL's asynchronous reset did not map to hs33_dfrbp_1"; return 1; }
    }
    check reset_flops reset_flops
  fi
  if has LGCP; then
    clock_gate() {
      grep -q "^ *hs33_lgcp_1 " "$WORK/results/hs33/$DESIGN/base/1_2_yosys.v" && echo "PASS clock_gate: OPENROAD_CLKGATE mapped to hs33_lgcp_1" \
        || { echo "FAIL clock_gate: no hs33_lgcp_1 in the synthesized netlist"; return 1; }
    }
    check clock_gate clock_gate
  fi
  REQUIRE_ALL=0 signoff
  # the decaps of the platform's FILL_CELLS are placed by the filler step
  decaps() {
    local fc n; fc=$(sed -n 's/^export FILL_CELLS ?= //p' "$PLATFORM_DIR/config.mk" | grep -o 'hs33_decap_[0-9]*' | xargs)
    [ -n "$fc" ] || { echo "PASS decaps: none in the library's FILL_CELLS"; return 0; }
    n=$(awk '$1 == "master" && $2 ~ /^hs33_decap_/ { n += $3 } END { print n + 0 }' "$LOG/masters.log")
    [ "$n" -gt 0 ] && echo "PASS decaps: $n decap cells ($fc) placed in the filler step" \
      || { echo "FAIL decaps: FILL_CELLS has $fc but the routed block has none"; return 1; }
  }
  check decaps decaps
fi

# ---- the same RTL on the kit's platform (synthesis only)
KWORK=$BLOCK_DIR/kit
KSTAT=$KWORK/reports/ihp-sg13g2/$DESIGN/base/synth_stat.txt
kit_synth() {
  rm -rf "$KWORK"
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/sensif_kit.mk" WORK_HOME="$KWORK" NUM_CORES="$NUM_CORES" \
    VERILOG_DEFINES="$KIT_DEFINES" synth && [ -s "$KSTAT" ] || return 1
  echo "PASS kit_synth: $(stat_cells "$KSTAT") cells, $(stat_area "$KSTAT") um2 on sg13g2_stdcell (defines: ${KIT_DEFINES:-none})"
}
check kit_synth kit_synth
compare() {
  [ -s "$STAT" ] && [ -s "$KSTAT" ] || { echo "no synthesis statistics to compare"; return 1; }
  tclsh flow/compare.tcl "$STAT" "$KSTAT" > "$BLOCK_DIR/extra_compare.md" || return 1
  cat "$BLOCK_DIR/extra_compare.md"
  echo "PASS compare: $(grep -o '^Cell-area ratio.*' "$BLOCK_DIR/extra_compare.md") (instances: $(stat_cells "$STAT") HATSEL, $(stat_cells "$KSTAT") kit)"
}
check compare compare
finish
