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
NPROC    := $(shell nproc)
CORNERS  ?= tt ss

# The cell list comes from the generators' registry: a new cell joins every
# target below by registering itself in tcl/cells/.
CELLS    := $(shell tclsh tcl/list_cells.tcl)
TAP      := hs33_tap
ARRAY_CELLS := $(filter-out $(TAP),$(CELLS))

.PHONY: all cells views extract signoff drc lvs lib allcorners report flops-report test clean check-pdk

all: cells

check-pdk:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "hatsel: PDK_ROOT is '$(PDK_ROOT)'; it must name the folder holding ihp-sg13g2 (e.g. /opt/pdk)"; exit 1; }

# Every cell: build/mag/*.mag and build/gds/*.gds
cells: check-pdk
	HATSEL_RUN=build_all $(MAGIC) build.tcl

# Extraction netlists (build/ext) and the committed LEF and Verilog views
extract: check-pdk
	HATSEL_RUN='foreach c [all_cells] { netlist $$c }' $(MAGIC) build.tcl
views: check-pdk
	HATSEL_RUN='foreach c [all_cells] { write_lef $$c; write_verilog $$c }; write_library_views' $(MAGIC) build.tcl

# Sign-off GDS: every cell alone between taps, the abutment array, LVS tops
$(B)/signoff/abut.gds: $(wildcard $(B)/gds/*.gds)
	$(KLAYOUT) -r checks/mkarray.py -rd gds_dir=$(B)/gds -rd out=$(B)/signoff \
	  -rd cells="$(ARRAY_CELLS)" -rd tap=$(TAP) -rd tap_every=30

# One kit DRC run per array GDS (KLayout start-up dominates), both at once
drc: $(B)/signoff/abut.gds
	rm -rf $(B)/signoff/drc_alone $(B)/signoff/drc_abut
	$(PY) $(KIT_DRC) --path=$(B)/signoff/alone.gds --topcell=hs33_alone --run_dir=$(B)/signoff/drc_alone --no_density > $(B)/signoff/drc_alone.log 2>&1 & \
	$(PY) $(KIT_DRC) --path=$(B)/signoff/abut.gds --topcell=hs33_abut --run_dir=$(B)/signoff/drc_abut --no_density > $(B)/signoff/drc_abut.log 2>&1; \
	wait
	python3 checks/drc_report.py $(B)/signoff/drc_alone $(B)/signoff/drc_abut

# Kit LVS (deep) on every cell, placed between taps, against its CDL
lvs: $(B)/signoff/abut.gds
	mkdir -p $(B)/signoff/lvs
	printf '%s\n' $(CELLS) | xargs -P $(NPROC) -I{} sh checks/lvs_cell.sh {} $(B)/signoff
	@fail=0; for c in $(CELLS); do tail -1 $(B)/signoff/lvs/$$c.log; \
	  tail -1 $(B)/signoff/lvs/$$c.log | grep -q ": match" || fail=1; done; exit $$fail

signoff: drc lvs

# Liberty, one file per corner: make lib CORNERS="tt ss"
lib: check-pdk
	tclsh tcl/charlib.tcl -corners "$(CORNERS)"

# Every corner the kit's hv models have a section for: Liberty at tt, ss
# and ff (lib/hs33_ff.lib too), then the datasheets and the comparison.
CORNERS_ALL := tt ss ff
allcorners: check-pdk
	tclsh tcl/charlib.tcl -corners "$(CORNERS_ALL)"
	tclsh tcl/report.tcl

# docs/flops.md: the two flops measured after extraction (setup, hold,
# clock-to-Q, data-to-Q, power over data activity, PDP)
flops-report: check-pdk
	tclsh tcl/flops_report.tcl

# Datasheets (docs/cells) and the comparison with the kit (docs/library.md)
report: check-pdk
	tclsh tcl/report.tcl

test:
	tclsh tests/run.tcl

clean:
	rm -rf $(B)

# The demonstrator blocks (OpenROAD): make block (the 4-bit shift register),
# make synth-block (flow/design/sensif.v synthesized; docs/synth_block.md)
include flow/block.mk
block block-damaged synth-block: check-pdk
