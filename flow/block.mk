# make block: the 4-bit shift register through OpenROAD with the HATSEL
# platform, and every check of the routed block (flow/block.sh; docs/block.md).
# make synth-block: flow/design/sensif.v synthesized, placed and routed, its
# checks and the kit comparison (flow/synth_block.sh; docs/synth_block.md).
#   make block                  all cores
#   make block NUM_CORES=2
#   make block REPORT=build/block/block.md   the report outside docs/
#   make block-damaged          the same flow on a LEF with one pin moved
# Included by the top Makefile (include flow/block.mk); alone:
#   make -f flow/block.mk block
HATSEL_BLOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
NUM_CORES ?= $(shell env -u OMP_NUM_THREADS nproc)
BLOCK_ENV = cd $(HATSEL_BLOCK_ROOT) && FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) NUM_CORES=$(NUM_CORES) $(if $(REPORT),REPORT=$(abspath $(REPORT)))

.PHONY: block block-damaged synth-block
block:
	$(BLOCK_ENV) bash flow/block.sh

block-damaged:
	$(BLOCK_ENV) SC_LEF_DAMAGED=1 bash flow/block.sh

synth-block:
	$(BLOCK_ENV) bash flow/synth_block.sh
