# Flatten a CDL to transistors under its top subcircuit, for the kit's LVS
# of the routed block:  python3 flow/flatten_cdl.py IN.cdl TOP OUT.cdl
# The cells are tapless: in the layout their device bulks are nets of the
# cell that only the block's taps tie to VDD/VSS, so a layout cell never
# matches its reference subcircuit (bulks tied inside) cell by cell. With a
# flat reference, KLayout's LVS (align) flattens the layout cells too and
# compares the whole block device by device. Cells with no device (tap,
# fill) vanish from both sides.
import sys

src, top, out = sys.argv[1:4]
lines = []
for raw in open(src):
    raw = raw.rstrip("\n")
    if raw.startswith("+") and lines:
        lines[-1] += " " + raw[1:].strip()
    elif raw.strip() and not raw.lstrip().startswith("*"):
        lines.append(raw.strip())

subckts, cur = {}, None
for l in lines:
    w = l.split()
    k = w[0].upper()
    if k == ".SUBCKT":
        cur = w[1]
        if cur.lower() in subckts:
            sys.exit("flatten_cdl: subcircuit %s defined twice" % cur)
        subckts[cur.lower()] = (w[2:], [])
    elif k == ".ENDS":
        cur = None
    elif cur is not None:
        subckts[cur.lower()][1].append(w)

if top.lower() not in subckts:
    sys.exit("flatten_cdl: no subcircuit %s" % top)

devices = []
def expand(name, netmap, prefix):
    pins, body = subckts[name.lower()]
    def net(n):
        if n in netmap:
            return netmap[n]
        return prefix + n if prefix else n
    for w in body:
        t = w[0][0].upper()
        if t == "X":
            # Xname nets... subckt [params]
            args = [a for a in w[1:] if "=" not in a]
            sub = args[-1]
            if sub.lower() not in subckts:
                sys.exit("flatten_cdl: %s calls unknown subcircuit %s" % (w[0], sub))
            spins = subckts[sub.lower()][0]
            conns = args[:-1]
            if len(conns) != len(spins):
                sys.exit("flatten_cdl: %s: %d nets for %d pins of %s" % (w[0], len(conns), len(spins), sub))
            expand(sub, {p: net(c) for p, c in zip(spins, conns)}, prefix + w[0][1:] + "/")
        elif t == "M":
            # Mname d g s b model params
            d = [w[0][0] + prefix + w[0][1:]] + [net(n) for n in w[1:5]] + w[5:]
            devices.append(" ".join(d))
        elif t == "D":
            # Dname anode cathode model params (the antenna diodes)
            d = [w[0][0] + prefix + w[0][1:]] + [net(n) for n in w[1:3]] + w[3:]
            devices.append(" ".join(d))
        else:
            sys.exit("flatten_cdl: unsupported element %s" % w[0])

tpins = subckts[top.lower()][0]
# SPICE names are case-blind: two nets of the top differing only in case
# (Verilog q0 and Q0) are one net to the LVS
seen = {}
for w in [tpins] + [[a for a in x[1:] if "=" not in a][:-1] for x in subckts[top.lower()][1] if x[0][0] in "Xx"]:
    for n in w:
        if seen.setdefault(n.lower(), n) != n:
            sys.exit("flatten_cdl: nets %s and %s differ only in case" % (seen[n.lower()], n))
expand(top, {p: p for p in tpins}, "")
with open(out, "w") as f:
    f.write("* %s flattened to %d transistors by flow/flatten_cdl.py from %s\n" % (top, len(devices), src))
    f.write(".SUBCKT %s %s\n" % (top, " ".join(tpins)))
    for d in devices:
        f.write(d + "\n")
    f.write(".ENDS %s\n" % top)
print("flatten_cdl: %s: %d transistors" % (out, len(devices)))
