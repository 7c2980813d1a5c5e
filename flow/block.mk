# make block: the 4-bit shift register through OpenROAD with the HATSEL
# platform, and every check of the routed block (flow/block.sh; docs/block.md).
# make synth-block: flow/design/sensif.v synthesized, placed and routed, its
# checks and the kit comparison (flow/synth_block.sh; docs/synth_block.md).
#   make block                  all cores
#   make block NUM_CORES=2
#   make block REPORT=build/block/block.md   the report outside docs/
#   make block-damaged          the same flow on a LEF with one pin moved
#   make pin-access             OpenROAD's pin access on every cell of lef/hs33.lef
#                               (flow/pin_access.tcl; about 1-3 min, not in make test)
# Included by the top Makefile (include flow/block.mk); alone:
#   make -f flow/block.mk block
HATSEL_BLOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
NUM_CORES ?= $(shell env -u OMP_NUM_THREADS nproc)
BLOCK_ENV = cd $(HATSEL_BLOCK_ROOT) && FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) NUM_CORES=$(NUM_CORES) $(if $(REPORT),REPORT=$(abspath $(REPORT)))

.PHONY: block block-damaged synth-block pin-access
block:
	$(BLOCK_ENV) bash flow/block.sh

block-damaged:
	$(BLOCK_ENV) SC_LEF_DAMAGED=1 bash flow/block.sh

synth-block:
	$(BLOCK_ENV) bash flow/synth_block.sh

pin-access:
	cd $(HATSEL_BLOCK_ROOT) && NUM_CORES=$(NUM_CORES) TECH_LEF=$(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef \
	  SC_LEF=$(if $(SC_LEF),$(abspath $(SC_LEF)),lef/hs33.lef) openroad -exit flow/pin_access.tcl
