# osc_ctrl on the stock flow

OSC_CTRL_FLOW := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
OSC_CTRL_ROOT := $(realpath $(OSC_CTRL_FLOW)/../..)

export DESIGN_NAME = osc_ctrl
export DESIGN_NICKNAME = osc_ctrl
export PLATFORM = ihp-sg13g2

# Keep the flow's products out of the tracked tree
export WORK_HOME ?= $(OSC_CTRL_ROOT)/build/flow

# Read the SystemVerilog through slang
export VERILOG_FILES = $(OSC_CTRL_ROOT)/rtl/osc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang

# Constraints, also under a name of our own because the flow drops SDC_FILE after synthesis
export SDC_FILE = $(OSC_CTRL_FLOW)/constraint.sdc
export OSC_CTRL_SDC = $(SDC_FILE)

# Time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Place a 60 um core in a 100 um die, because a 40 um core leaves no room for the TopMetal1 straps
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(OSC_CTRL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(OSC_CTRL_FLOW)/fastroute.tcl

# Keep clock tree fanout within Liberty's limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# Buffer the divided clock after its flop
export PRE_SYNTH_TCL = $(OSC_CTRL_FLOW)/clock_buffer.tcl

# Repair timing after the tree, once the SDC has been read with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(OSC_CTRL_FLOW)/post_cts.tcl
