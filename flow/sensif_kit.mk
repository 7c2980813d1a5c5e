# The same RTL (flow/design/sensif.v, flow/sensif.sdc) on the kit's own ORFS
# platform ihp-sg13g2 (sg13g2_stdcell), synthesis only: the reference for the
# area and instance count of docs/synth_block.md. HATSEL_ASYNC_RESET is
# passed in by flow/synth_block.sh as for the HATSEL run.
HATSEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export HATSEL_ROOT
export PLATFORM = ihp-sg13g2
include $(HATSEL_ROOT)/flow/sensif_design.mk
