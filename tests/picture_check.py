# Datasheet pictures a designer can read (checks/render.py):
#   klayout -zz -r tests/picture_check.py -rd lef=lef/hs33.lef -rd dir=docs/cells -rd cells="a b"
# Per picture: the cell boundary (magenta frame) is there and one site is at
# least 40 px wide; the layers are filled (most of the inside is painted,
# in several colours); the pin names are there (white letters, enough
# pixels for every pin); the file is under 200 KB. An outline drawing (the
# old 480 x 360 pictures) fails the fill and size tests.
import os
import re

BG, TEXT, BOUND = 0x000000, 0xffffff, 0xff00ff
MIN_FILLED = float(globals().get("min_filled", "0.3"))
lef_txt = open(lef).read()  # noqa: F821
site = float(re.search(r"SITE \S+.*?SIZE ([0-9.]+) BY", lef_txt, re.S).group(1))


def macro(cell):
    m = re.search(r"MACRO %s\s*\n(.*?)END %s" % (cell, cell), lef_txt, re.S)
    w = float(re.search(r"SIZE ([0-9.]+) BY", m.group(1)).group(1))
    pins = re.findall(r"^\s*PIN (\S+)", m.group(1), re.M)
    return w, pins


for cell in cells.split():  # noqa: F821
    png = os.path.join(dir, cell + ".png")  # noqa: F821
    name = "picture_" + cell
    if not os.path.exists(png):
        print("FAIL %s: no %s" % (name, png))
        continue
    kb = os.path.getsize(png) / 1024.0
    pb = pya.PixelBuffer.read_png(png)  # noqa: F821
    w, h = pb.width(), pb.height()
    xs, ys, colours, white = [], [], {}, 0
    for y in range(h):
        for x in range(w):
            c = pb.pixel(x, y) & 0xffffff
            colours[c] = colours.get(c, 0) + 1
            if c == BOUND:
                xs.append(x)
                ys.append(y)
            elif c == TEXT:
                white += 1
    width_um, pins = macro(cell)
    sites = round(width_um / site)
    why = []
    if not xs:
        why.append("no boundary frame")
        px_site = 0
        painted = 0.0
    else:
        x0, x1, y0, y1 = min(xs), max(xs), min(ys), max(ys)
        px_site = (x1 - x0) / float(sites)
        # filled, not outlined: 8 x 8 px tiles inside the frame of which a
        # quarter or more is painted (a 1 px outline paints 1/8 of a tile)
        tiles = full = 0
        for ty in range(y0 + 1, y1 - 8, 8):
            for tx in range(x0 + 1, x1 - 8, 8):
                n = sum(1 for y in range(ty, ty + 8) for x in range(tx, tx + 8)
                        if pb.pixel(x, y) & 0xffffff not in (BG, TEXT))
                tiles += 1
                full += n >= 16
        painted = full / float(max(1, tiles))
        if px_site < 40:
            why.append("a site is %.1f px (at least 40)" % px_site)
        if painted < MIN_FILLED:
            why.append("%.0f %% of the inside filled (at least %.0f %%)" % (100 * painted, 100 * MIN_FILLED))
    shown = [c for c, n in colours.items() if n >= 50 and c not in (BG, TEXT, BOUND)]
    if len(shown) < 3:
        why.append("%d layer colours (at least 3)" % len(shown))
    # a letter 0.4 um high at 100 px per um paints some 300 px
    if white < 150 * len(pins):
        why.append("%d px of pin names for %d pins (at least %d)" % (white, len(pins), 150 * len(pins)))
    if kb >= 200:
        why.append("%.0f KB (under 200)" % kb)
    detail = "%dx%d, site %.0f px, %.0f %% filled, %d colours, %d px of names, %.0f KB" % (
        w, h, px_site, 100 * painted, len(shown), white, kb)
    print(("FAIL %s: %s (%s)" % (name, "; ".join(why), detail)) if why else ("PASS %s (%s)" % (name, detail)))
