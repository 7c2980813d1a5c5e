# Shared part of the HATSEL designs' ORFS DESIGN_CONFIGs (flow/config.mk,
# flow/sensif.mk): the HATSEL platform made by flow/platform.tcl.
HATSEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export HATSEL_ROOT
export PLATFORM = hs33
export PLATFORM_DIR = $(HATSEL_ROOT)/build/platform
