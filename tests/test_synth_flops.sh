#!/bin/sh
# Synthesis uses hs33_dff17 (issue 9): Yosys + ABC map the project's own RTL
# tests/cases/lfsr_counter.v (24 flip-flops) onto a HATSEL Liberty; every
# flip-flop must become hs33_dff17, and hs33_dff17 must not be dont_use.
# Flops with an asynchronous reset (issue 12): tests/cases/areset_counter.v
# (8 flip-flops, active-low reset) must map to hs33_dfrbp_1, all of them.
#   sh tests/test_synth_flops.sh [LIBERTY]     (default lib/hs33_tt_3p30V_25C.lib)
# Prints PASS/FAIL lines; exit 1 on any FAIL.
LIB=${1:-lib/hs33_tt_3p30V_25C.lib}
RTL=tests/cases/lfsr_counter.v
NFF=24
D=build/synth_flops; mkdir -p $D
export TMPDIR=/tmp
fail=0
if [ ! -f "$LIB" ]; then echo "FAIL synth_flops: no Liberty $LIB"; exit 1; fi
# the hs33_dff17 group must not say dont_use
if awk '/^ *cell *\(hs33_dff17\)/{c=1; d=0} c && /[{]/{d+=gsub(/[{]/,"{")} c && /[}]/{d-=gsub(/[}]/,"}"); if(d<=0 && seen) c=0} c{seen=1; if ($0 ~ /dont_use *: *true/) bad=1} END{exit !bad}' "$LIB"; then
  echo "FAIL synth_flops_dont_use: hs33_dff17 is dont_use in $LIB"; fail=1
else
  echo "PASS synth_flops_dont_use (hs33_dff17 usable in $LIB)"
fi
rm -f $D/lfsr_counter.v $D/areset_counter.v
yosys -q -l $D/yosys.log -p "read_verilog $RTL; synth -top lfsr_counter; dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; stat -liberty $LIB; write_verilog -noattr $D/lfsr_counter.v" > /dev/null 2>&1
if [ ! -s $D/lfsr_counter.v ]; then echo "FAIL synth_flops: yosys did not finish (see $D/yosys.log)"; exit 1; fi
n17=$(grep -c "^ *hs33_dff17 " $D/lfsr_counter.v)
n24=$(grep -c "^ *hs33_tgff24 " $D/lfsr_counter.v)
nraw=$(grep -c '\$_DFF\|\$dff\|\$_SDFF\|\$_DFFE' $D/lfsr_counter.v)
if [ "$n17" -eq "$NFF" ] && [ "$n24" -eq 0 ] && [ "$nraw" -eq 0 ]; then
  echo "PASS synth_flops_dff17 (all $NFF flip-flops of $RTL are hs33_dff17)"
else
  echo "FAIL synth_flops_dff17: $n17 hs33_dff17, $n24 hs33_tgff24, $nraw unmapped of $NFF flip-flops ($D/yosys.log)"; fail=1
fi
# the asynchronous reset: the same Yosys commands on areset_counter.v
RTL2=tests/cases/areset_counter.v
yosys -q -l $D/yosys_areset.log -p "read_verilog $RTL2; synth -top areset_counter; dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; write_verilog -noattr $D/areset_counter.v" > /dev/null 2>&1
if [ ! -s $D/areset_counter.v ]; then  # removed above: a stale file is no result
  echo "FAIL synth_flops_dfrbp: yosys did not finish (see $D/yosys_areset.log)"; fail=1
else
  nr=$(grep -c "^ *hs33_dfrbp_1 " $D/areset_counter.v)
  nother=$(grep -c "^ *hs33_\(dff17\|tgff24\|lrff19\|tcff21\) " $D/areset_counter.v)
  nraw=$(grep -c '\$_DFF\|\$dff\|\$adff\|\$_SDFF' $D/areset_counter.v)
  if [ "$nr" -eq 8 ] && [ "$nother" -eq 0 ] && [ "$nraw" -eq 0 ]; then
    echo "PASS synth_flops_dfrbp (all 8 asynchronous-reset flip-flops of $RTL2 are hs33_dfrbp_1)"
  else
    echo "FAIL synth_flops_dfrbp: $nr hs33_dfrbp_1, $nother other flops, $nraw unmapped of 8 ($D/yosys_areset.log)"; fail=1
  fi
fi
exit $fail
