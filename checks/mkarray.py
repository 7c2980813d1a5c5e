# Build the sign-off GDS files from the per-cell GDS that Magic wrote.
#   klayout -zz -r checks/mkarray.py -rd gds_dir=build/gds -rd out=build/signoff \
#           -rd cells="hs33_inv_1 ..." -rd tap=hs33_tap -rd tap_every=30
# Writes two GDS files, one DRC run each (KLayout start-up dominates):
#   alone.gds  top "hs33_alone": every cell on its own, tapless cells between taps
#   abut.gds   top "hs33_abut": for each cell A a row A B A' B' ... over every
#              other cell B (A', B' mirrored about y), rows mirrored about x in
#              pairs so rails and wells are shared; taps inserted so no point
#              logic cells between two taps span at most tap_every um. Make
#              passes the template's own maximum tap spacing
#              (checks/tap_policy.tcl: 81 sites), so the widest gaps of the
#              array sit at the limit LU.a / LU.b are checked against; the
#              largest gap built is printed.
import pya, os

gds_dir = gds_dir  # noqa: F821  (given with -rd)
cells = cells.split()  # noqa: F821
tap_name = tap  # noqa: F821
every = float(tap_every)  # noqa: F821
os.makedirs(out, exist_ok=True)  # noqa: F821

def load_lib(layout):
    for c in cells + [tap_name]:
        layout.read(os.path.join(gds_dir, c + ".gds"))
    return {c: layout.cell(c) for c in cells + [tap_name]}

def width(layout, cell):
    # the FIXED_BBOX boundary (189/4) is the abutment box
    li = layout.find_layer(189, 4)
    if li is None:
        raise SystemExit("mkarray: %s has no boundary layer 189/4" % cell.name)
    b = cell.bbox_per_layer(li)
    return b.width(), b.height()

gaps = [0]


def build(kind):
    gaps[:] = [0]
    ly = pya.Layout()
    ly.dbu = 0.001
    lib = load_lib(ly)
    top = ly.create_cell("hs33_" + kind)
    tw, H = width(ly, lib[tap_name])
    def place(name, x, y, mirror_y, flip_row):
        c = lib[name]
        w, _ = width(ly, c)
        # mirror about the y axis: reflect then shift right by the width
        if flip_row:
            t = pya.Trans(pya.Trans.M0 if not mirror_y else pya.Trans.R180, pya.Vector(x + (w if mirror_y else 0), y))
        else:
            t = pya.Trans(pya.Trans.M90 if mirror_y else pya.Trans.R0, pya.Vector(x + (w if mirror_y else 0), y))
        top.insert(pya.CellInstArray(c.cell_index(), t))
        return w
    def row(seq, r):
        # row r sits at r*H; odd rows mirrored about x (their origin at (r+1)*H)
        flip = (r % 2 == 1)
        y = (r + 1) * H if flip else r * H
        x = 0
        x += place(tap_name, x, y, False, flip)
        since = 0
        for name, m in seq:
            w, _ = width(ly, lib[name])
            if w > every * 1000:
                raise SystemExit("mkarray: %s (%.2f um) is wider than tap_every %.2f um" % (name, w / 1000.0, every))
            if since + w > every * 1000:
                gaps.append(since)
                x += place(tap_name, x, y, False, flip)
                since = 0
            place(name, x, y, m, flip)
            x += w
            since += w
        gaps.append(since)
        x += place(tap_name, x, y, False, flip)
    if kind == "alone":
        # each cell between two taps, with a one-tap-wide gap of nothing beside:
        # one cell per row so no cell touches another logic cell
        for r, name in enumerate(cells):
            row([(name, False)], 2 * r)
    else:
        r = 0
        for a in cells:
            seq = []
            for b in cells:
                seq += [(a, False), (b, False), (a, True), (b, True)]
            row(seq, r)
            r += 1
        # and every cell above/below every other: the transposed order
        for b in cells:
            seq = []
            for a in cells:
                seq += [(a, True), (b, False)]
            row(seq, r)
            r += 1
    path = os.path.join(out, kind + ".gds")  # noqa: F821
    tmp = os.path.join(out, ".tmp." + kind + ".gds")  # noqa: F821
    ly.write(tmp)
    os.replace(tmp, path)
    print("mkarray: wrote %s (%s), largest tap-to-tap gap %.2f um (tap_every %.2f um)"
          % (path, top.name, max(gaps) / 1000.0, every))

def build_lvs():
    # one top per cell: tap + cell + tap, so the cell's well and substrate are
    # tied as in a row; the cell's pin texts are copied up to name the nets.
    ly = pya.Layout()
    ly.dbu = 0.001
    lib = load_lib(ly)
    tw, H = width(ly, lib[tap_name])
    for name in cells + [tap_name]:
        c = lib[name]
        w, _ = width(ly, c)
        top = ly.create_cell("lvs_" + name)
        top.insert(pya.CellInstArray(lib[tap_name].cell_index(), pya.Trans(0, 0)))
        top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(tw, 0)))
        top.insert(pya.CellInstArray(lib[tap_name].cell_index(), pya.Trans(tw + w, 0)))
        for li in ly.layer_indexes():
            for sh in c.shapes(li).each(pya.Shapes.STexts):
                top.shapes(li).insert(sh.text.moved(tw, 0))
    path = os.path.join(out, "lvs.gds")  # noqa: F821
    tmp = os.path.join(out, ".tmp.lvs.gds")  # noqa: F821
    ly.write(tmp)
    os.replace(tmp, path)
    print("mkarray: wrote %s" % path)

kinds = globals().get("kinds", "alone abut lvs").split()
if "alone" in kinds:
    build("alone")
if "abut" in kinds:
    build("abut")
if "lvs" in kinds:
    build_lvs()
