# Release sequencer on sky130hd

BOR_SEQ_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
BOR_SEQ_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The stock Makefile writes into its own install unless WORK_HOME is given
ifeq ($(origin WORK_HOME),undefined)
  $(error set WORK_HOME to a scratch folder outside $(FLOW_HOME))
endif

# Design
export DESIGN_NAME = bor_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(BOR_SEQ_DIR)/../../rtl/bor_seq.sv)
export SDC_FILE = $(BOR_SEQ_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BOR_SEQ_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BOR_SEQ_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core holds one VDD and one VSS stripe of the stock grid on met4 and on met5 (27.14 and
# 27.2 um pitch), so the grid reaches every row. Its corners lie on the site grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.06 5.44 44.62 43.52

# Shared machine
export NUM_CORES = 2
