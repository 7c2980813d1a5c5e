# LEF against layout: every PIN rectangle of every MACRO in a LEF file must
# lie on Metal1 (8/0) of the cell's GDS, on the shape that carries a label
# (Metal1 text 8/25) of the same name; the macro SIZE must equal the cell
# boundary (189/4).
#   klayout -zz -r checks/lef_vs_gds.py -rd lef=lef/hs33.lef -rd gds_dir=build/gds
# Prints "PASS lefgds_<cell>" or "FAIL lefgds_<cell>: why" per macro; a
# macro that cannot be checked (no GDS, no top cell of its name, an
# unreadable file) FAILs that macro and the others are still checked. Ends
# with "lefgds: N macros, N pass"; raises (non-zero exit) on any FAIL.
import pya, os, re

text = open(lef).read()  # noqa: F821
macros = list(re.finditer(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M))
npass = 0


def check(name, body):
    path = os.path.join(gds_dir, name + ".gds")  # noqa: F821
    if not os.path.exists(path):
        return ["no GDS %s" % path]
    ly = pya.Layout()
    ly.read(path)
    cell = ly.cell(name)
    if cell is None:
        return ["%s has no cell named %s" % (path, name)]
    dbu = ly.dbu
    why = []
    m1 = pya.Region(cell.begin_shapes_rec(ly.layer(8, 0))).merged()
    labels = {}
    for li in (ly.layer(8, 25), ly.layer(8, 2)):
        for it in cell.begin_shapes_rec(li):
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                labels.setdefault(t.string, []).append(pya.Point(t.x, t.y))
    sm = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", body)
    bb = cell.bbox_per_layer(ly.layer(189, 4))
    if not sm or abs(float(sm.group(1)) - bb.width() * dbu) > 1e-6 or abs(float(sm.group(2)) - bb.height() * dbu) > 1e-6:
        why.append("SIZE differs from the boundary")
    for pm in re.finditer(r"PIN (\S+)\n(.*?)END \1\n", body, re.S):
        pin, pbody = pm.group(1), pm.group(2)
        rects = [tuple(float(v) for v in r) for r in re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;", pbody.split("LAYER Metal1")[-1] if "LAYER Metal1" in pbody else "")]
        if not rects:
            why.append("pin %s has no Metal1 shape" % pin)
            continue
        if pin not in labels:
            why.append("pin %s has no label in the layout" % pin)
            continue
        for r in rects:
            box = pya.Region(pya.Box(int(round(r[0] / dbu)), int(round(r[1] / dbu)), int(round(r[2] / dbu)), int(round(r[3] / dbu))))
            if not (box - m1).is_empty():
                why.append("pin %s rect %s not on Metal1" % (pin, r))
                continue
            # the Metal1 shape under the rect must carry the pin's label
            shape = m1.interacting(box)
            if not any(not shape.interacting(pya.Region(pya.Box(p, p).enlarged(1, 1))).is_empty() for p in labels[pin]):
                why.append("pin %s rect %s not on the shape labelled %s" % (pin, r, pin))
    return why


for m in macros:
    name = m.group(1)
    try:
        why = check(name, m.group(2))
    except Exception as e:  # a crash on one macro fails it, not the rest
        why = ["check crashed: %s" % str(e).splitlines()[0][:120]]
    if why:
        print("FAIL lefgds_%s: %s" % (name, "; ".join(why)))
    else:
        npass += 1
        print("PASS lefgds_%s" % name)
print("lefgds: %d macros, %d pass" % (len(macros), npass))
if not macros:
    print("FAIL lefgds: no MACRO in %s" % lef)  # noqa: F821
if npass != len(macros) or not macros:
    raise SystemExit(1)
