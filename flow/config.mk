# HATSEL block: the 4-bit bidirectional shift register placed and routed by
# OpenROAD-flow-scripts with the HATSEL platform (build/platform, made by
# flow/platform.tcl). Used by flow/block.mk as DESIGN_CONFIG.
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME = shiftreg
export DESIGN_NICKNAME = shiftreg
# the hand-written gate netlist goes straight to the floorplan (no synthesis)
export SYNTH_NETLIST_FILES ?= $(HATSEL_ROOT)/flow/design/shiftreg_gates.v
export SDC_FILE = $(HATSEL_ROOT)/flow/constraint.sdc
export PRE_FLOORPLAN_TCL = $(HATSEL_ROOT)/flow/dont_touch.tcl

# Core 128 sites x 16 rows (61.44 x 60.48 um): the kit's power ring and
# TopMetal stripes need a core of about 60 um. The core origin sits on the
# Metal2 track grid (0.48) and on the Metal1 track grid (0.42) and a row multiple (3.78).
export DIE_AREA = 0 0 96.96 98.28
export CORE_AREA = 17.76 18.90 79.20 79.38
export PLACE_DENSITY = 0.30
