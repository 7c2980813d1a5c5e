# Layout picture from a GDS, in the kit's layer colours (sg13g2.lyp), filled:
#   klayout -zz -r checks/render.py -rd gds=build/gds/X.gds -rd cell=X -rd out=docs/cells/X.png
# Options: -rd ppu=100 (pixels per um; 100 puts one 0.48 um site at 48 px),
# -rd size=N (fit the longer side into N pixels instead), -rd labels=0 (no
# pin names), -rd batch=FILE (many pictures in one KLayout, see the end).
# The top cell's texts become pin names drawn as white letters (0.4 um, at
# least 24 px high); prBoundary (189/4) is drawn as a magenta frame; a scale
# bar under the layout. flow/render.py uses this for the block. Written as
# an indexed-colour PNG (drawn without anti-aliasing, so the colours are
# few), through a temporary file.
import pya, os, struct, zlib
import xml.etree.ElementTree as ET

G = globals()
PPU = float(G.get("ppu", "100"))
size = int(G.get("size", "0"))
labels = G.get("labels", "1") != "0"
BG, TEXT, BOUND = 0x000000, 0xffffff, 0xff00ff   # the test looks for these
# Shown layers, top of the picture first: (lyp name, gds layer/datatype,
# stipple). Stipples let the layers beneath show through: solid for
# contacts and vias, denser to sparser hatching going down.
SHOW = [("Metal5", "67/0", "sparse"), ("Via4", "66/0", "solid"),
        ("Metal4", "50/0", "rdiag"), ("Via3", "49/0", "solid"),
        ("Via2", "29/0", "solid"), ("Metal3", "30/0", "ldiag"),
        ("Via1", "19/0", "solid"), ("Metal2", "10/0", "rdiag"),
        ("Cont", "6/0", "solid"), ("Metal1", "8/0", "m1"),
        ("Metal1", "8/2", "m1"), ("GatPoly", "5/0", "dots"),
        ("Activ", "1/0", "dots"), ("NWell", "31/0", "sparse")]
STIPPLES = {
    "solid": ["*"],
    "ldiag": ["**......", ".**.....", "..**....", "...**...",
              "....**..", ".....**.", "......**", "*......*"],
    "rdiag": ["*......*", "......**", ".....**.", "....**..",
              "...**...", "..**....", ".**.....", "**......"],
    "m1": ["**..", ".**.", "..**", "*..*"],
    "dots": ["*.", ".*"],
    "sparse": ["*...", "....", "..*.", "...."],
}


def kit_colours():
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    col = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        name, src = p.findtext("name") or "", p.findtext("source") or ""
        ld = src.split("@")[0].strip()
        col[ld] = int((p.findtext("fill-color") or "#808080")[1:], 16)
        col[name] = col[ld]
    return col


def stipple(lv, key):
    rows = STIPPLES[key]
    if key == "solid":
        return 0
    w = len(rows[0])
    # KLayout stipple strings: one row per line, '*' set, '.' clear
    return lv.add_stipple(key, "\n".join(r * (8 // w) for r in rows * (8 // len(rows))))


def add_layer(lv, src, colour, dither, width=1, name=""):
    n = pya.LayerPropertiesNode()
    n.source = src
    n.name = name
    n.fill_color = colour
    n.frame_color = colour
    n.dither_pattern = dither
    n.width = width
    lv.insert_layer(lv.end_layers(), n)


def annotate(ly, top, pins, bbox, h):
    """Pin names as polygons (pya.TextGenerator) H um high with a black rim,
    so they read over any fill, and a scale bar under the layout. Returns
    the text and rim layers."""
    gen = pya.TextGenerator.default_generator()
    dbu = ly.dbu
    li_text, li_rim = ly.layer(1000, 0), ly.layer(1000, 1)

    def put(s, x, y, centre=True):
        reg = gen.text(s, dbu, h / gen.dheight())
        b = reg.bbox()
        reg.move(int(x / dbu) - (b.center().x if centre else b.left), int(y / dbu) - b.center().y)
        top.shapes(li_text).insert(reg)
        top.shapes(li_rim).insert(reg.sized(int(h * 0.08 / dbu)))
    # a name on the top or bottom edge (the rails) goes just outside the
    # boundary, so the rail and the frame stay in sight
    for s, x, y in pins:
        if y >= bbox.top - 0.35:
            y = bbox.top + 0.75 * h
        elif y <= bbox.bottom + 0.35:
            y = bbox.bottom - 0.75 * h
        put(s, x, y)
    # scale bar: a round length near a fifth of the width
    bar = max(v for v in (0.5, 1, 2, 5, 10, 20, 50, 100) if v <= max(0.5, bbox.width() / 5))
    y, t = bbox.bottom - 2.1 * h, h / 5
    top.shapes(li_text).insert(pya.DBox(bbox.left, y - t / 2, bbox.left + bar, y + t / 2).to_itype(dbu))
    for x in (bbox.left, bbox.left + bar):
        top.shapes(li_text).insert(pya.DBox(x - t / 2, y - 1.5 * t, x + t / 2, y + 1.5 * t).to_itype(dbu))
    put("%g um" % bar, bbox.left + bar + h / 2, y, centre=False)


def write_png_indexed(pb, path):
    """PixelBuffer -> palette PNG (colour type 3), small and exact."""
    w, h = pb.width(), pb.height()
    pal, idx, rows = [], {}, bytearray()
    for y in range(h):
        rows.append(0)
        for x in range(w):
            c = pb.pixel(x, y) & 0xffffff
            i = idx.get(c)
            if i is None:
                if len(pal) == 256:
                    raise RuntimeError("render: more than 256 colours")
                i = idx[c] = len(pal)
                pal.append(c)
            rows.append(i)

    def chunk(t, d):
        return struct.pack(">I", len(d)) + t + d + struct.pack(">I", zlib.crc32(t + d) & 0xffffffff)
    plte = b"".join(struct.pack("BBB", c >> 16, (c >> 8) & 255, c & 255) for c in pal)
    data = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", w, h, 8, 3, 0, 0, 0))
            + chunk(b"PLTE", plte) + chunk(b"IDAT", zlib.compress(bytes(rows), 9)) + chunk(b"IEND", b""))
    with open(path, "wb") as f:
        f.write(data)


# One picture: cell CELL (the top cell if empty) of GDS into the PNG OUT.
def render(gds, cell, out):
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(cell) if cell else ly.top_cell()
    # pin names: the texts of the top cell itself (a block's cells keep theirs)
    pins = []
    if labels:
        for li in ly.layer_indexes():
            pins += [(s.text_string, s.dtext.x, s.dtext.y) for s in top.shapes(li).each() if s.is_text()]
    ly.delete_cells([c.cell_index() for c in ly.top_cells() if c.cell_index() != top.cell_index()])
    # the boundary of the top cell only (a block's placed cells keep theirs)
    lb = ly.layer(189, 4)
    own = pya.Region(top.shapes(lb))
    ly.flatten(top.cell_index(), -1, True)
    top.shapes(lb).clear()
    top.shapes(lb).insert(own)
    box = (top.bbox_per_layer(lb) if not own.is_empty() else top.bbox()).to_dtype(ly.dbu)
    full = top.bbox().to_dtype(ly.dbu)
    ppu = size / max(full.width(), full.height()) if size else PPU
    # letters at least 0.4 um and 24 px high
    h = max(0.4, 24.0 / ppu)
    annotate(ly, top, pins, box, h)
    view = top.bbox().to_dtype(ly.dbu).enlarged(h * 0.75, h * 0.75)
    W, H = int(round(view.width() * ppu)), int(round(view.height() * ppu))

    lv = pya.LayoutView()
    lv.set_config("background-color", "#%06x" % BG)
    lv.set_config("grid-visible", "false")
    lv.set_config("text-visible", "false")
    cv = lv.create_layout(True)
    lv.cellview(cv).layout().assign(ly)
    lv.cellview(cv).cell = lv.cellview(cv).layout().cell(top.name)
    col = kit_colours()
    # KLayout draws a later layer over an earlier one: bottom first
    for name, src, st in reversed(SHOW):
        add_layer(lv, src, col.get(src, col.get(name + ".drawing", 0x808080)), stipple(lv, st), name=name)
    add_layer(lv, "189/4", BOUND, 1, width=3, name="boundary")
    add_layer(lv, "1000/1", BG, 0, name="rim")
    add_layer(lv, "1000/0", TEXT, 0, name="pin names")
    lv.max_hier()
    pb = lv.get_pixels_with_options(W, H, 1, 1, 0, view)
    tmp = os.path.join(os.path.dirname(out) or ".", ".tmp." + os.path.basename(out))
    write_png_indexed(pb, tmp)
    os.replace(tmp, out)
    lv._destroy()
    print("render: %s %dx%d px, %.1f px per um" % (out, W, H, ppu))


# -rd batch=FILE: one picture per line "gds<TAB>cell<TAB>out", all in this
# one KLayout (tcl/report.tcl: KLayout's start-up, some 4 s, is paid once,
# not once a cell)
if G.get("batch"):
    with open(G["batch"]) as f:
        for line in f:
            if line.strip():
                render(*line.rstrip("\n").split("\t"))
else:
    render(gds, G.get("cell"), out)  # noqa: F821
