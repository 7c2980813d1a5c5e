# sensif, the synthesized block of make synth-block: flow/design/sensif.v
# synthesized by ORFS (Yosys/ABC) onto HATSEL, placed and routed with the
# HATSEL platform. Used by flow/synth_block.sh as DESIGN_CONFIG; the same RTL
# on the kit's platform: flow/sensif_kit.mk.
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
include $(HATSEL_ROOT)/flow/sensif_design.mk
# asynchronous reset when the library has hs33_dfrbp_1, the scratch bank on
# a gated clock when it has hs33_lgcp_1 (the platform's config.mk says)
export VERILOG_DEFINES = $(if $(filter 1,$(HATSEL_HAS_DFRBP)),-DHATSEL_ASYNC_RESET) \
  $(if $(filter 1,$(HATSEL_HAS_LGCP)),-DHATSEL_CLKGATE)

# Core 480 sites x 61 rows (230.40 x 230.58 um), about 40 % filled by the
# synthesized cells; origin on the Metal2 track grid (0.48) and a row
# multiple (3.78), margins as flow/config.mk's (the kit's power ring).
export DIE_AREA = 0 0 265.92 268.38
export CORE_AREA = 17.76 18.90 248.16 249.48
export PLACE_DENSITY = 0.50
