# Issue 6 / 13, "not a kit cell": prove no hs33 cell is a copy of a kit cell,
# not even a copy with small edits.
#   klayout -zz -r checks/xor_kit.py -rd ours=<dir | "a.gds b.gds ..."> \
#           -rd report=build/xor/xor.md
# Compares every hs33_* cell in our GDS files with every cell of
#   sg13g2_stdcell.gds (all cells) and
#   sg13g2_io.gds, small cells only: every cell whose bounding box is at most
#   40 um on both sides (drops pads, corner, the 180 um fillers and the
#   >= 80 um clamps; keeps the logic/level-shifter cells and the DC diodes).
# For each pair and each of the 8 orientations of our cell it takes the XOR
# per layer: Activ 1/0 (diffusion), GatPoly 5/0 (poly), Metal1 8/0
# (flattened, merged). Three alignments per orientation:
#   "origin":   our transformed cell and the kit cell share the origin;
#   "boundary": the lower-left corners of the cell boundaries (189/4, the
#               abutment box both libraries draw) coincide;
#   "bbox":     the lower-left corners of the three layers' bounding boxes
#               coincide (a copy shifted off its boundary).
# The pair's score is the minimum over orientations and alignments, as a
# fraction of our cell's area (its boundary, else the layers' bounding box).
#
# FAIL when, for some kit cell:
#   - total: the XOR summed over the three layers is under TOTAL_FRAC (20 %)
#     of the cell's area: a kit cell with an edit or two (a rectangle added,
#     removed or shifted) differs from the kit by a few per cent at most,
#     while our cells differ from their nearest kit cell by 40 % or more
#     (the fillers and the tap, whose rails and ties are drawn differently)
#     and mostly by 85 % and more (build/xor/xor.md);
#   - devices: the kit cell has diffusion or poly and the XOR of Activ and
#     GatPoly together is under FEOL_FRAC (10 %) of the cell's area: devices
#     traced from a kit cell under new wiring (ours: 30 % and more);
#   - name: an hs33 GDS holds a cell named like a kit cell (sg13g2_* or any
#     kit cell name): a GDS instance always names its cell, so an instance
#     of a kit cell shows up as such a cell (a ghost when undefined).
# Exact skipping: for regions A, B, area(A xor B) >= |area(A) - area(B)| and
# areas do not change under the 8 orientations and translation, so
#   L(pair) = sum over layers |area_ours - area_kit|
# bounds the pair's XOR sum from below for every orientation/alignment; the
# same over Activ and GatPoly bounds the devices XOR. A pair is skipped only
# when L exceeds the best XOR already found for that hs33 cell and the
# devices bound is at or above its threshold; pairs are visited in
# increasing L, so the minima in the report and both rules are exact.
# FAIL lines go to the report and to stdout; the script then raises.
import pya, os, glob

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STD = PDK + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
IO = PDK + "/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
IO_MAX_UM = 40.0
LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0)]
FEOL = (0, 1)            # indices of Activ and GatPoly in LAYERS
BOUNDARY = (189, 4)
TOTAL_FRAC = 0.20
FEOL_FRAC = 0.10
DBU = 0.001
ORIENTS = [("R0", pya.Trans.R0), ("R90", pya.Trans.R90), ("R180", pya.Trans.R180),
           ("R270", pya.Trans.R270), ("M0", pya.Trans.M0), ("M45", pya.Trans.M45),
           ("M90", pya.Trans.M90), ("M135", pya.Trans.M135)]

ours_arg = ours  # noqa: F821  (given with -rd)
report_path = report  # noqa: F821


def files_of(arg):
    if os.path.isdir(arg):
        return sorted(glob.glob(os.path.join(arg, "*.gds")))
    return arg.split()


def region(layout, cell, l, d):
    li = layout.find_layer(l, d)
    r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
    mag = layout.dbu / DBU
    if abs(mag - 1.0) > 1e-9:
        r = r.transformed(pya.ICplxTrans(mag))
    r.merge()
    return r


def shape_of(layout, cell):
    """(merged regions of the three layers, boundary region) in DBU units."""
    return [region(layout, cell, l, d) for _, l, d in LAYERS], region(layout, cell, *BOUNDARY)


def areas(regs):
    return [r.area() for r in regs]


def ll(regs):
    b = pya.Box()
    for r in regs:
        b += r.bbox()
    return b.p1 if not b.empty() else pya.Point(0, 0)


def load_kit():
    kit = {}
    for path, small_only in ((STD, False), (IO, True)):
        ly = pya.Layout()
        ly.read(path)
        for c in ly.each_cell():
            b = c.dbbox()
            if c.is_ghost_cell() or (small_only and not (
                    c.name.startswith("sg13g2_") and b.width() <= IO_MAX_UM and b.height() <= IO_MAX_UM)):
                continue
            kit[c.name] = shape_of(ly, c)
    return kit


fails = []
kit = load_kit()
kit_names = set(kit)
for f in (STD, IO):     # every name of both kit files, not only the compared ones
    ly = pya.Layout()
    ly.read(f)
    kit_names.update(c.name for c in ly.each_cell())

ours_cells = {}
files = files_of(ours_arg)
if not files:
    fails.append("no GDS files in %s" % ours_arg)
for f in files:
    ly = pya.Layout()
    ly.read(f)
    for c in ly.each_cell():
        if c.name.startswith("sg13g2_") or c.name in kit_names:
            fails.append("%s holds kit cell name %s%s" % (
                os.path.basename(f), c.name, " (instanced, no definition)" if c.is_ghost_cell() else ""))
        elif c.name.startswith("hs33_") and not c.is_ghost_cell():
            ours_cells[c.name] = shape_of(ly, c)

kit_items = [(k, regs, areas(regs), ll(regs), ll([bnd]), sum(areas(regs)[i] for i in FEOL))
             for k, (regs, bnd) in sorted(kit.items())]
pairs = computed = 0
best = {}     # hs33 cell -> dict: total (xor, kit, orient, align, per-layer), feol (xor, kit), area
for oname, (oregs, obnd) in sorted(ours_cells.items()):
    oa = areas(oregs)
    area = obnd.area()
    if not area:
        b = pya.Box()
        for r in oregs:
            b += r.bbox()
        area = max(b.area(), 1)
    variants = []
    for on, t in ORIENTS:
        tr = [r.transformed(pya.Trans(t)) for r in oregs]
        variants.append((on, tr, ll(tr), ll([obnd.transformed(pya.Trans(t))])))
    order = sorted(kit_items, key=lambda it: sum(abs(x - y) for x, y in zip(oa, it[2])))
    cur, feol = None, None
    for kname, kregs, ka, kll, kbll, kfeol in order:
        pairs += 1
        lower = sum(abs(x - y) for x, y in zip(oa, ka))
        lower_feol = sum(abs(oa[i] - ka[i]) for i in FEOL)
        feol_can_fail = kfeol > 0 and lower_feol < FEOL_FRAC * area
        if cur is not None and lower > cur[0] and not feol_can_fail:
            continue      # provably changes neither minimum nor verdict (see header)
        computed += 1
        for on, tr, oll, obll in variants:
            shifts = [("origin", pya.Vector(0, 0)), ("boundary", kbll - obll), ("bbox", kll - oll)]
            seen = set()
            for align, shift in shifts:
                if (shift.x, shift.y) in seen:
                    continue
                seen.add((shift.x, shift.y))
                per = [(r.moved(shift) ^ k).area() for r, k in zip(tr, kregs)]
                s = sum(per)
                if cur is None or s < cur[0]:
                    cur = (s, kname, on, align, per)
                fx = sum(per[i] for i in FEOL)
                if kfeol > 0 and (feol is None or fx < feol[0]):
                    feol = (fx, kname, on, align)
    if cur is not None:
        best[oname] = {"total": cur, "feol": feol, "area": area}
        if cur[0] < TOTAL_FRAC * area:
            fails.append("%s differs from %s by %.1f %% of its area (< %g %%; %s, %s aligned)"
                         % (oname, cur[1], 100.0 * cur[0] / area, 100 * TOTAL_FRAC, cur[2], cur[3]))
        if feol is not None and feol[0] < FEOL_FRAC * area:
            fails.append("%s: diffusion and poly differ from %s by %.1f %% of its area (< %g %%; %s, %s aligned)"
                         % (oname, feol[1], 100.0 * feol[0] / area, 100 * FEOL_FRAC, feol[2], feol[3]))

um2 = DBU * DBU
lines = ["# XOR of hs33 cells against the SG13G2 kit cells", "",
         "Layers Activ 1/0, GatPoly 5/0, Metal1 8/0; 8 orientations of our cell, "
         "origin-, boundary- and bbox-aligned. FAIL under %g %% of the cell's area "
         "(three layers) or %g %% (Activ + GatPoly)." % (100 * TOTAL_FRAC, 100 * FEOL_FRAC), "",
         "- hs33 cells: %d, kit cells: %d (stdcell all, io cells <= %g um both sides)"
         % (len(ours_cells), len(kit), IO_MAX_UM),
         "- pairs: %d (x 8 orientations); XOR computed for %d pairs, the rest skipped "
         "by the area lower bound" % (pairs, computed)]
if best:
    g = min(best.items(), key=lambda it: it[1]["total"][0] / it[1]["area"])
    lines.append("- smallest XOR: %.1f %% of the cell's area, %s vs %s"
                 % (100.0 * g[1]["total"][0] / g[1]["area"], g[0], g[1]["total"][1]))
lines += ["", "| hs33 cell | area um^2 | min XOR um^2 | % of area | kit cell | orientation | align "
          "| Activ | GatPoly | Metal1 | min Activ+GatPoly % |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
for n, b in sorted(best.items()):
    s, k, on, al, per = b["total"]
    fe = "-" if b["feol"] is None else "%.1f (%s)" % (100.0 * b["feol"][0] / b["area"], b["feol"][1])
    lines.append("| %s | %.3f | %.4f | %.1f | %s | %s | %s | %s | %s |" % (
        n, b["area"] * um2, s * um2, 100.0 * s / b["area"], k, on, al,
        " | ".join("%.4f" % (p * um2) for p in per), fe))
lines += ["", "Result: " + ("FAIL" if fails else "PASS")]
lines += ["FAIL " + f for f in fails]
os.makedirs(os.path.dirname(os.path.abspath(report_path)), exist_ok=True)
with open(report_path, "w") as fh:
    fh.write("\n".join(lines) + "\n")
print("\n".join(lines))
if fails:
    raise RuntimeError("xor_kit: %d failure(s)" % len(fails))
