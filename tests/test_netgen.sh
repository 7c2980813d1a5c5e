#!/bin/sh
# Second opinion: netgen compares Magic's own extraction (ngspice(lvs)
# style, wells tied to VDD/VSS as the row's taps tie them) of every cell
# with its hand-written CDL. The previous outputs are deleted first; a cell
# whose extraction is missing FAILs. NETGEN_EXT / NETGEN_OUT override the
# folders (the stale-output guard in checks/mutate_pipeline.tcl uses them).
# A match counts only without property errors: netgen ends "Circuits match
# uniquely." also when a device's W or L is past the setup's tolerance, and
# says so on the next line ("Property errors were found.", issue 24).
# Then the guards of the check itself (netgen_props_*): one device of
# hs33_a21oi_1's CDL with W or L moved just past the kit setup's tolerance
# (read from ihp-sg13g2_setup.tcl, 1 % today) must FAIL, one just inside
# must PASS.
SETUP=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
X=${NETGEN_EXT:-build/ext}
D=${NETGEN_OUT:-build/netgen}; rm -rf $D; mkdir -p $D
# ngcheck CELL CDL OUT: prints "PASS ..." or "FAIL ..." (name netgen_CELL)
ngcheck() {
  c=$1; cdl=$2; out=$3
  netgen -batch lvs "$X/$c.lvs.spice $c" "$cdl $c" $SETUP $out > ${out%.out}.log 2>&1
  if grep -q "^Final result: Circuits match uniquely\|^Final result: Netlists match" $out 2>/dev/null; then
    if grep -q "^Property errors were found\|with property errors" $out; then
      echo "FAIL netgen_$c: property errors: $(grep -A1 '^sg13_\|^ *[WL] circuit1' $out | grep '[WL] circuit1' | head -3 | tr -s ' ' | tr '\n' ';') (see $out)"
    else
      echo "PASS netgen_$c"
    fi
  elif [ -f $out ] && grep -qi "^\.subckt $c " $X/$c.lvs.spice && ! grep -q "^M\|^X" $cdl && ! grep -q "^M\|^X" $X/$c.lvs.spice; then
    echo "PASS netgen_$c (no device in layout or CDL)"
  else
    echo "FAIL netgen_$c: $(grep '^Final result' $out 2>/dev/null | head -1) (see $out)"
  fi
}
for c in $(tclsh tcl/list_cells.tcl); do
  if [ ! -f $X/$c.lvs.spice ]; then echo "FAIL netgen_$c: no extraction $X/$c.lvs.spice"; continue; fi
  ngcheck $c cdl/$c.cdl $D/$c.out
done

# ---- guards: W / L just past and just inside the setup's tolerance --------
g=hs33_a21oi_1; G=$D/guards; mkdir -p $G
tol=$(sed -n '/lappend devices sg13_hv_nmos/,/tolerance/s/.*tolerance {w \([0-9.]*\)} {l \([0-9.]*\)}.*/\1 \2/p' $SETUP | head -1)
if [ -z "$tol" ] || [ ! -f $X/$g.lvs.spice ]; then
  echo "FAIL netgen_props_guards: no sg13_hv tolerance in $SETUP ('$tol') or no extraction of $g"; exit 1
fi
set -- $tol; tw=$1; tl=$2
# damage PARAM (w/l) of the first sg13_hv device by factor F into FILE
damage() {
  awk -v p=$1 -v f=$2 '!done && /^M.* sg13_hv_/ { for (i = 1; i <= NF; i++) if (index($i, p "=") == 1) {
      v = substr($i, length(p) + 2); sub(/u$/, "", v); $i = sprintf("%s=%.6gu", p, v * f); done = 1 } } { print }' cdl/$g.cdl > $3
  cmp -s cdl/$g.cdl $3 && echo "FAIL netgen_props_guards: the damage $1 x$2 did not apply to cdl/$g.cdl"
}
# netgen's delta is |a-b| over their mean: a factor 1 + 1.25 tol is past
# the cutoff, 1 + 0.5 tol inside it (either side)
for k in "w $(awk -v t=$tw 'BEGIN{print 1 + 1.25 * t}') FAIL" "l $(awk -v t=$tl 'BEGIN{print 1 - 1.25 * t}') FAIL" \
         "w $(awk -v t=$tw 'BEGIN{print 1 - 0.5 * t}') PASS" "l $(awk -v t=$tl 'BEGIN{print 1 + 0.5 * t}') PASS"; do
  set -- $k; p=$1; f=$2; want=$3
  damage $p $f $G/${g}_$p$f.cdl
  r=$(ngcheck $g $G/${g}_$p$f.cdl $G/${g}_$p$f.out)
  # a FAIL counts only for the property error itself (not, say, an
  # unreadable extraction that fails every cell)
  case "$want:$r" in
    "FAIL:FAIL netgen_$g: property errors"*|"PASS:PASS "*) echo "PASS netgen_props_${p}_x$f (tolerance ${p} $( [ $p = w ] && echo $tw || echo $tl ): $want wanted, got: $(echo "$r" | cut -c1-140))";;
    *) echo "FAIL netgen_props_${p}_x$f: a $p x$f on one device of $g wants $want, got: $r";;
  esac
done
