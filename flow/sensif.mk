# sensif, the synthesized block of make synth-block: flow/design/sensif.v
# synthesized by ORFS (Yosys/ABC) onto HATSEL, placed and routed with the
# HATSEL platform. Used by flow/synth_block.sh as DESIGN_CONFIG; the same RTL
# on the kit's platform: flow/sensif_kit.mk.
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
include $(HATSEL_ROOT)/flow/sensif_design.mk
# asynchronous reset when the library has hs33_dfrbp_1 (the platform says)
export VERILOG_DEFINES = $(if $(filter 1,$(HATSEL_HAS_DFRBP)),-DHATSEL_ASYNC_RESET)
