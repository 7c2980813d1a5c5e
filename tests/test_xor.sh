#!/bin/bash
# Issue 6, "not a kit cell": run checks/xor_kit.py on build/gds, then prove the
# check bites: each fake GDS in build/xor/fake/ must make it FAIL.
#   fake_renamed   sg13g2_inv_1 copied, cell renamed hs33_fake       (XOR = 0)
#   fake_moved     sg13g2_nand2_1 mirrored (M90) and shifted, renamed (XOR = 0, bbox aligned)
#   fake_kitname   sg13g2_inv_1 copied with its kit name kept          (name)
#   fake_instance  hs33_wrap holding an instance of sg13g2_inv_1       (name)
#   fake_added     sg13g2_nand2_1 renamed, one Metal1 rectangle added   (XOR < 20 %)
#   fake_removed   sg13g2_nand2_1 renamed, one GatPoly shape removed    (XOR < 20 %)
#   fake_shifted   sg13g2_nand2_1 renamed, one GatPoly shape moved 0.1 um right (XOR < 20 %)
# Prints "PASS xor_kit" or "FAIL xor_kit: ...", and one PASS/FAIL guard_xor_<fake>
# line per fake.
# Build the cells first:
#   HATSEL_RUN=build_all magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build.tcl
cd "$(dirname "$0")/.." || exit 1
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
OUT=build/xor
FAKE=$OUT/fake
rm -rf "$OUT"; mkdir -p "$FAKE"
fail() { echo "FAIL xor_kit: $*"; exit 1; }

ls build/gds/hs33_*.gds >/dev/null 2>&1 || fail "no build/gds/hs33_*.gds (build the cells first)"

# 1. the real cells
klayout -zz -r checks/xor_kit.py -rd ours=build/gds -rd report=$OUT/xor.md > $OUT/xor.log 2>&1
rc=$?
if [ $rc -ne 0 ] || grep -q '^FAIL' $OUT/xor.md || ! grep -q '^Result: PASS' $OUT/xor.md; then
    fail "$(grep '^FAIL' $OUT/xor.md 2>/dev/null | head -5 | tr '\n' ';') rc=$rc, see $OUT/xor.md, $OUT/xor.log"
fi

# 2. self-test: make the fakes from the kit (kept under build/, never in the repo)
cat > $OUT/mkfake.py <<'EOF'
import pya, os
src = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
def copy(kitcell, newname, trans, path, wrap=None):
    kit = pya.Layout(); kit.read(src)
    ly = pya.Layout(); ly.dbu = kit.dbu
    c = ly.create_cell(kitcell)
    c.copy_tree(kit.cell(kitcell))
    if trans is not None:
        c.transform(trans)
    if newname:
        c.name = newname
    if wrap:
        w = ly.create_cell(wrap)
        w.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
    ly.write(path)
d = fake  # noqa: F821
copy("sg13g2_inv_1", "hs33_fake", None, d + "/fake_renamed.gds")
copy("sg13g2_nand2_1", "hs33_fake_moved", pya.Trans(pya.Trans.M90, pya.Vector(5000, 7000)), d + "/fake_moved.gds")
copy("sg13g2_inv_1", None, None, d + "/fake_kitname.gds")
copy("sg13g2_inv_1", None, None, d + "/fake_instance.gds", wrap="hs33_wrap")
# small edits of a renamed copy: one shape each
def edited(newname, path, edit):
    kit = pya.Layout(); kit.read(src)
    ly = pya.Layout(); ly.dbu = kit.dbu
    c = ly.create_cell(newname)
    c.copy_tree(kit.cell("sg13g2_nand2_1"))
    edit(ly, c)
    ly.write(path)
def first_shape(ly, c, l, d):
    return next(iter(c.shapes(ly.layer(l, d)).each()))
um = lambda ly, x: int(round(x / ly.dbu))
edited("hs33_fake_added", d + "/fake_added.gds",
       lambda ly, c: c.shapes(ly.layer(8, 0)).insert(pya.Box(um(ly, 0.6), um(ly, 1.5), um(ly, 1.1), um(ly, 2.0))))
edited("hs33_fake_removed", d + "/fake_removed.gds",
       lambda ly, c: c.shapes(ly.layer(5, 0)).erase(first_shape(ly, c, 5, 0)))
edited("hs33_fake_shifted", d + "/fake_shifted.gds",
       lambda ly, c: first_shape(ly, c, 5, 0).transform(pya.Trans(um(ly, 0.1), 0)))
EOF
klayout -zz -r $OUT/mkfake.py -rd fake=$FAKE > $OUT/mkfake.log 2>&1 || fail "could not make fakes, see $OUT/mkfake.log"

# one run over every fake (loading the kit dominates); each fake must have
# its own FAIL line
all=""; for f in fake_renamed fake_moved fake_kitname fake_instance fake_added fake_removed fake_shifted; do all="$all $FAKE/$f.gds"; done
klayout -zz -r checks/xor_kit.py -rd ours="$all" -rd report=$OUT/fakes.md > $OUT/fakes.log 2>&1
rc=$?
for fp in "fake_renamed:hs33_fake differs" "fake_moved:hs33_fake_moved differs" "fake_kitname:fake_kitname.gds holds kit cell" \
          "fake_instance:fake_instance.gds holds kit cell" "fake_added:hs33_fake_added differs" \
          "fake_removed:hs33_fake_removed differs" "fake_shifted:hs33_fake_shifted differs"; do
    f=${fp%%:*}; pat=${fp#*:}
    l=$(grep -m1 "^FAIL $pat" $OUT/fakes.md 2>/dev/null)
    if [ $rc -ne 0 ] && [ -n "$l" ]; then echo "PASS guard_xor_$f (caught: ${l#FAIL })"
    else echo "FAIL guard_xor_$f: not caught (rc=$rc), see $OUT/fakes.md"; fi
done

grep -m1 'smallest XOR' $OUT/xor.md
echo "PASS xor_kit"
