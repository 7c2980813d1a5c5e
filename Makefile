# HATSEL: make (cells), make views, make signoff, make lib, make test
# Everything built lands in build/ (ignored); LEF, Verilog, Liberty and CDL
# are committed.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT  := klayout -zz
PY       := /opt/eda/bin/python
KIT_DRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
KIT_LVS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
B        := build
# nproc answers OMP_NUM_THREADS when it is set (tests/run.tcl sets it to 1)
NPROC    := $(shell env -u OMP_NUM_THREADS nproc)
CORNERS  ?= tt_3p30V_25C ss_3p00V_125C ff_3p60V_m40C

# The cell list comes from the generators' registry: a new cell joins every
# target below by registering itself in tcl/cells/.
CELLS    := $(shell tclsh tcl/list_cells.tcl)
TAP      := hs33_tap
ARRAY_CELLS := $(filter-out $(TAP),$(CELLS))

.PHONY: all cells views verilog extract signoff drc lvs guards lib libregen allcorners report flops-report flopgrid test clean check-pdk

all: cells

check-pdk:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "hatsel: PDK_ROOT is '$(PDK_ROOT)'; it must name the folder holding ihp-sg13g2 (e.g. /opt/pdk)"; exit 1; }

# Every cell: mag/*.mag (where users open them) and build/gds/*.gds
cells: check-pdk
	HATSEL_RUN=build_all $(MAGIC) build.tcl

# Extraction netlists (build/ext) and the committed LEF and Verilog views
extract: check-pdk
	HATSEL_RUN='foreach c [all_cells] { netlist $$c }' $(MAGIC) build.tcl
views: check-pdk
	HATSEL_RUN='foreach c [all_cells] { write_lef $$c; write_verilog $$c }; write_library_views' $(MAGIC) build.tcl
# The Verilog models alone (tclsh): their timing is read from the typ
# Liberty, so make lib rewrites them after it
verilog:
	echo 'source tcl/hatsel.tcl; foreach c [hatsel::all_cells] { hatsel::write_verilog $$c }; hatsel::write_verilog_library' | tclsh

# Sign-off GDS: every cell alone between taps, the abutment array, LVS tops.
# Taps in the array as far apart as the template's tap policy allows (LU.a
# is checked where it bites): SPACING_UM from checks/tap_policy.tcl. The
# previous GDS are deleted first, so a failed mkarray leaves none to be read.
TAP_EVERY = $(word 2,$(shell tclsh checks/tap_policy.tcl))
$(B)/signoff/abut.gds: $(wildcard $(B)/gds/*.gds)
	rm -f $(B)/signoff/alone.gds $(B)/signoff/abut.gds $(B)/signoff/lvs.gds
	$(KLAYOUT) -r checks/mkarray.py -rd gds_dir=$(B)/gds -rd out=$(B)/signoff \
	  -rd cells="$(ARRAY_CELLS)" -rd tap=$(TAP) -rd tap_every=$(TAP_EVERY)
	test -f $(B)/signoff/alone.gds && test -f $(B)/signoff/abut.gds && test -f $(B)/signoff/lvs.gds

# One kit DRC run per array GDS (KLayout start-up dominates), both at once.
# The report must come from this run (drc.start), every rule table must have
# finished and each run_drc.py's exit status is checked (checks/drc_report.py).
# DRC_MP 1 (the kit's default): every table in one KLayout plus the maximal
# deck, far cheaper than one KLayout per table (DRC_MP > 1) for the small
# alone.gds (5 k polygons, about 65 s). The abutment array (1.1 M polygons)
# takes the machine's cores, DRC_MP_ABUT (one KLayout per table, pool of
# N): 290 s with 1, 172 s with 2 on a 2-core machine, alone.gds beside it.
# At most 8: each KLayout holds the array (about 0.45 GB). The report
# check handles both.
DRC_MP ?= 1
DRC_MP_ABUT ?= $(shell n=$(NPROC); echo $$(( n < 8 ? n : 8 )))
drc: $(B)/signoff/abut.gds
	rm -rf $(B)/signoff/drc_alone $(B)/signoff/drc_abut $(B)/signoff/drc_alone.status $(B)/signoff/drc_abut.status
	touch $(B)/signoff/drc.start
	{ $(PY) $(KIT_DRC) --path=$(B)/signoff/alone.gds --topcell=hs33_alone --run_dir=$(B)/signoff/drc_alone --no_density --mp=$(DRC_MP) > $(B)/signoff/drc_alone.log 2>&1; \
	  echo $$? > $(B)/signoff/drc_alone.status; } & \
	$(PY) $(KIT_DRC) --path=$(B)/signoff/abut.gds --topcell=hs33_abut --run_dir=$(B)/signoff/drc_abut --no_density --mp=$(DRC_MP_ABUT) > $(B)/signoff/drc_abut.log 2>&1; \
	echo $$? > $(B)/signoff/drc_abut.status; wait
	python3 checks/drc_report.py --since $(B)/signoff/drc.start \
	  --status "$$(cat $(B)/signoff/drc_alone.status 2>/dev/null)" --status "$$(cat $(B)/signoff/drc_abut.status 2>/dev/null)" \
	  $(B)/signoff/drc_alone $(B)/signoff/drc_abut

# Kit LVS (deep) on every cell, placed between taps, against its CDL. The
# previous logs are deleted first; a log's last line is match, netlists
# differ or ERROR (checks/lvs_cell.sh).
lvs: $(B)/signoff/abut.gds
	rm -rf $(B)/signoff/lvs; mkdir -p $(B)/signoff/lvs
	printf '%s\n' $(CELLS) | xargs -P $(NPROC) -I{} sh checks/lvs_cell.sh {} $(B)/signoff
	@fail=0; for c in $(CELLS); do l=$$(tail -n 1 $(B)/signoff/lvs/$$c.log 2>/dev/null); echo "$${l:-LVS $$c: ERROR no log}"; \
	  case "$$l" in *": match"*) ;; *) fail=1;; esac; done; exit $$fail

signoff: drc lvs

# Liberty, one file per corner: make lib CORNERS="typ ss_3p00V_m40C ..."
# (PVT names <process>_<v>V_<t>C or the aliases typ slow fast / tt ss ff)
lib: check-pdk
	tclsh tcl/charlib.tcl -corners "$(CORNERS)"
	$(MAKE) -s verilog

# The 15 PVT corners (mos_tt/ss/ff/sf/fs at -40, 25, 125 C, each process at
# its nominal supply) into build/lib_all/ (not committed; the committed
# typ/slow/fast files are written by make lib), then the datasheets and the
# comparison with the kit. A corner where a cell fails is not written; the
# target then fails (after the reports) naming the corner, cell and cause.
# Then the flop benches (function, transparency, floating nodes) of every
# D/CLK/Q flop at the 45 grid points (the 15 corners and each process at
# 3.0/3.3/3.6 V) into docs/flops_grid_all.md; a failing point fails the target.
# Jobs: HATSEL_JOBS, else the cores.
allcorners: check-pdk
	tclsh tcl/charlib.tcl -corners all -out $(B)/lib_all; s=$$?; \
	tclsh bench/flops/allgrid.tcl -jobs $${HATSEL_JOBS:-$(NPROC)} -md docs/flops_grid_all.md || s=1; \
	tclsh tcl/report.tcl && exit $$s

# docs/flops.md: the two flops measured after extraction (setup, hold,
# clock-to-Q, data-to-Q, power over data activity, PDP)
flops-report: check-pdk
	tclsh tcl/flops_report.tcl

# A flip-flop at all 45 PVT points (mos_tt/ss/ff/sf/fs x 3.0/3.3/3.6 V x
# -40/25/125 C), D from an ideal source and from hs33_inv_1, then Monte
# Carlo (MC samples of the kit's mismatch) at tt and the worst point, on
# its extracted netlist: make flopgrid CELL=hs33_dff17 MC=200
CELL ?= hs33_dff17
MC   ?= 200
flopgrid: check-pdk
	tclsh bench/flops/grid.tcl $(CELL) $(B)/ext/$(CELL).spice -mc $(MC) -jobs 3 -md docs/flops_grid_$(CELL).md

# Datasheets (docs/cells) and the comparison with the kit (docs/library.md)
report: check-pdk
	tclsh tcl/report.tcl

test:
	tclsh tests/run.tcl

# The committed Liberty at every corner in $(CORNERS) regenerated into
# build/regen/lib and compared line by line (make test does typ alone)
libregen: check-pdk
	CORNERS="$(CORNERS)" tclsh tests/test_libregen.tcl

# docs/guards.md: every damaged copy and broken pipeline and whether its check
# caught it (make test writes the same table to build/guards/guards.md only)
guards: check-pdk
	tclsh checks/mutate.tcl docs/guards.md

clean:
	rm -rf $(B) mag

# The demonstrator blocks (OpenROAD): make block (the 4-bit shift register),
# make synth-block (flow/design/sensif.v synthesized; docs/synth_block.md)
include flow/block.mk
block block-damaged synth-block: check-pdk
