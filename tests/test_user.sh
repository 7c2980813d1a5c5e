#!/bin/sh
# The user's paths (issue 14):
#  - hatsel::cell inv -drive 8 writes mag/hs33_inv_8.mag (repo root), says
#    so with the cell's width in sites, and writes nothing to build/mag;
#    with HATSEL_BUILD set (damaged copies) it writes there and not to mag/;
#  - hatsel::views writes byte for byte the datasheet (and picture) that
#    make report writes (tcl/report.tcl), on a flop and on a logic cell;
#  - every committed datasheet (docs/cells/<cell>.md and .png) and
#    docs/library.md equals its regeneration by make report, all cells in
#    one run into build/user/report; a stale file under docs/cells or a
#    cell without its datasheet FAILs (tests/test_datasheets.tcl, issue 27;
#    checks/mutate_datasheets.tcl reuses that folder for its guard);
#  - the committed datasheet pictures pass tests/picture_check.py.
M="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc build.tcl"
T=build/user; rm -rf $T build/mag; mkdir -p $T
site=$(sed -n '/^SITE/,/^END/s/.*SIZE \([0-9.]*\) BY.*/\1/p' lef/hs33.lef)
sites_of() { awk -v s=$site -v c=$1 '$1=="MACRO"{m=$2} m==c && $1=="SIZE"{printf "%d", $2/s+0.5; exit}' lef/$1.lef; }

# 1. mag/ at the repo root
want="$(pwd)/mag/hs33_inv_8.mag"; n=$(sites_of hs33_inv_8)
touch $T/start; sleep 1
out=$(HATSEL_RUN='cell inv -drive 8' $M 2>&1)
msg=$(echo "$out" | grep "^hatsel: wrote")
if [ -f "$want" ] && [ "$want" -nt $T/start ] && [ "$msg" = "hatsel: wrote $want ($n sites)" ] && [ ! -e build/mag ]; then
  echo "PASS user_cell_mag ($msg)"
else
  echo "FAIL user_cell_mag: wanted 'hatsel: wrote $want ($n sites)', new file there and no build/mag; got '$msg', build/mag $( [ -e build/mag ] && echo exists || echo absent)"
fi
touch $T/start2; sleep 1
out=$(HATSEL_BUILD=$T/copy HATSEL_RUN='cell inv -drive 8' $M 2>&1)
msg=$(echo "$out" | grep "^hatsel: wrote")
if [ -f $T/copy/mag/hs33_inv_8.mag ] && [ ! "$want" -nt $T/start2 ] && echo "$msg" | grep -q "$T/copy/mag/hs33_inv_8.mag ($n sites)"; then
  echo "PASS user_cell_mag_copy (HATSEL_BUILD: $msg; mag/ untouched)"
else
  echo "FAIL user_cell_mag_copy: HATSEL_BUILD=$T/copy wrote '$msg'; mag/ $( [ "$want" -nt $T/start2 ] && echo overwritten || echo untouched)"
fi

# 2. hatsel::views and make report write the same datasheet; the report of
# every cell equals the committed docs
cells=$(echo 'source tcl/hatsel.tcl; set f ""; set l ""
  foreach c [hatsel::all_cells] { lassign [hatsel::parse_name $c] fn
    set e [dict get $hatsel::registry $fn]
    if {$f eq "" && [dict get $e seq] ne ""} { set f $c }
    if {$l eq "" && [llength [dict get $e function]] && [llength [dict get $e pins]] > 4} { set l $c } }
  puts "$f $l"' | tclsh)
HATSEL_VIEWS=$T/views HATSEL_RUN="foreach c {$cells} { views \$c }" $M > $T/views.log 2>&1 || echo "FAIL user_views_run: see $T/views.log"
HATSEL_VIEWS=$T/report tclsh tcl/report.tcl > $T/report.log 2>&1 || echo "FAIL user_report_run: see $T/report.log"
for c in $cells; do
  for x in md png; do
    f=docs/cells/$c.$x
    if [ -f $T/views/$f ] && cmp -s $T/views/$f $T/report/$f; then
      echo "PASS user_views_$c.$x (hatsel::views = make report)"
    else
      echo "FAIL user_views_$c.$x: hatsel::views and make report differ:"
      diff $T/views/$f $T/report/$f | head -5
    fi
  done
done
tclsh tests/test_datasheets.tcl $T/report

# 3. the pictures
klayout -zz -r tests/picture_check.py -rd lef=lef/hs33.lef -rd dir=docs/cells -rd cells="$(tclsh tcl/list_cells.tcl)"
