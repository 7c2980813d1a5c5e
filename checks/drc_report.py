# Summarise kit DRC runs (run_drc.py, parallel mode) and decide whether the
# run itself is to be believed before counting its violations.
#   python3 checks/drc_report.py [--since STAMP] [--status N]... [--tables "t1 t2"] RUN_DIR [...]
# For every RUN_DIR it requires:
#   - the folder exists and holds a report database (*.lyrdb);
#   - with --since, every *.lyrdb is newer than the file STAMP (touched before
#     the run started), so a report left by an earlier run is never read;
#   - every rule table the deck runs finished: run_drc.py in parallel mode
#     runs one KLayout per table and, when one crashes, only logs
#     "<table> generated an exception" and merges the others. The expected
#     tables are listed from the kit's deck folders (as run_drc.py lists them,
#     with --no_density: feol, beol, forbidden, geometry, pin and the
#     sg13g2_maximal deck), or given with --tables for a --table run; each
#     must have its own log ending in "... completed in". With --mp=1
#     run_drc.py runs every table in one KLayout ("main") plus the
#     maximal deck: a folder holding a *_main.log expects those two.
#   - with --status (one per RUN_DIR, in order), the tool's exit status is 0
#     or the report has violations (run_drc.py exits 1 on violations).
# Prints "DRC <rule> <count> <first places>" lines, then per folder
# "DRC <dir>: N violations" and "DRC total violations: N". A run that cannot
# be believed prints "FAIL drc_run <dir>: why" and the exit status is 2;
# violations give 1; a clean, complete, fresh run 0.
import sys, os, glob, re, xml.etree.ElementTree as ET

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/drc")


def expected_tables():
    names = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted(glob.glob(os.path.join(KIT, "rule_decks", sub, "*.drc"))):
            parts = os.path.basename(f)[:-4].split("_")
            names.append("_".join(parts[2:]) if len(parts) >= 3 else "_".join(parts))
    return names + ["sg13g2_maximal"]


def args_of(argv):
    opts = {"since": None, "status": [], "tables": None, "dirs": []}
    i = 0
    while i < len(argv):
        a = argv[i]
        if a in ("--since", "--status", "--tables"):
            if i + 1 >= len(argv):
                sys.exit("hatsel: option '%s' needs a value" % a)
            v = argv[i + 1]
            if a == "--status":
                opts["status"].append(v)
            else:
                opts[a[2:]] = v
            i += 2
        elif a.startswith("--"):
            sys.exit("hatsel: unknown option '%s'; options: --since FILE, --status N, --tables LIST" % a)
        else:
            opts["dirs"].append(a)
            i += 1
    if not opts["dirs"]:
        sys.exit("hatsel: drc_report.py needs at least one run folder")
    if opts["status"] and len(opts["status"]) != len(opts["dirs"]):
        sys.exit("hatsel: give one --status per run folder (%d folders, %d statuses)"
                 % (len(opts["dirs"]), len(opts["status"])))
    return opts


def run_problems(d, since, tables):
    """Reasons why run folder D cannot be believed (empty list: it can)."""
    if not os.path.isdir(d):
        return ["no run folder %s (DRC did not run)" % d], 0
    dbs = sorted(glob.glob(os.path.join(d, "*.lyrdb")))
    if not dbs:
        return ["no report database (*.lyrdb) in %s" % d], 0
    why = []
    if since is not None:
        if not os.path.exists(since):
            why.append("no start stamp %s" % since)
        else:
            t0 = os.path.getmtime(since)
            old = [os.path.basename(f) for f in dbs if os.path.getmtime(f) < t0]
            if old:
                why.append("report older than this run's start: %s" % ", ".join(old))
    # the run's own log: a table that raised
    for lg in glob.glob(os.path.join(d, "drc_run_*.log")):
        for m in re.finditer(r"\| ERROR\s*\| (\S+) generated an exception", open(lg, errors="replace").read()):
            why.append("table %s crashed (%s)" % (m.group(1), os.path.basename(lg)))
    # every expected table has its log, ending in "completed"
    logs = glob.glob(os.path.join(d, "*.log"))
    if any(f.endswith("_main.log") for f in logs) and tables == expected_tables():
        tables = ["main", "sg13g2_maximal"]     # single-process mode
    missing = []
    for t in tables:
        mine = [f for f in logs if f.endswith("_" + t + ".log")]
        ok = False
        for f in mine:
            txt = open(f, errors="replace").read()
            if re.search(r"KLayout DRC run for .* completed in", txt):
                ok = True
        if not ok:
            missing.append(t)
    if missing:
        why.append("%d of %d rule tables did not finish: %s" % (len(missing), len(tables), " ".join(missing)))
    return why, len(tables)


def count(d):
    total = 0
    for f in sorted(glob.glob(os.path.join(d, "*.lyrdb"))):
        try:
            root = ET.parse(f).getroot()
        except ET.ParseError as e:
            raise ValueError("%s does not parse: %s" % (f, e))
        counts, where = {}, {}
        for it in root.iter("item"):
            cat = (it.findtext("category") or "").strip("'")
            counts[cat] = counts.get(cat, 0) + 1
            v = it.find("values")
            if v is not None and len(where.setdefault(cat, [])) < 3:
                where[cat].append((v.findtext("value") or "")[:90])
        for cat in sorted(counts):
            total += counts[cat]
            print("DRC %-12s %5d  %s" % (cat, counts[cat], " | ".join(where.get(cat, []))))
    return total


def main(argv):
    o = args_of(argv)
    tables = o["tables"].split() if o["tables"] is not None else expected_tables()
    total, bad = 0, False
    for i, d in enumerate(o["dirs"]):
        why, nt = run_problems(d, o["since"], tables)
        n = 0
        if not why:
            try:
                n = count(d)
            except ValueError as e:
                why.append(str(e))
        if not why and o["status"]:
            st = o["status"][i]
            if st != "0" and n == 0:
                why.append("run_drc.py exited with status %s and reported no violation" % st)
        if why:
            bad = True
            print("FAIL drc_run %s: %s" % (d, "; ".join(why)))
        else:
            print("DRC %s: %d violations (%d rule table runs finished%s)"
                  % (d, n, nt, ", report newer than the start" if o["since"] else ""))
        total += n
    print("DRC total violations: %s" % (total if not bad else "unknown (a run cannot be believed)"))
    return 2 if bad else (1 if total else 0)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
