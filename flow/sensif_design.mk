# sensif: what both platforms share (flow/sensif.mk, flow/sensif_kit.mk)
export DESIGN_NAME = sensif
export DESIGN_NICKNAME = sensif
export VERILOG_FILES = $(HATSEL_ROOT)/flow/design/sensif.v
export SDC_FILE = $(HATSEL_ROOT)/flow/sensif.sdc
