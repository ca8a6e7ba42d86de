# sar_cal through the stock OpenROAD-flow-scripts flow, platform ihp-sg13g2.
# Read by `make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk` (flow/run.sh).
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM        = ihp-sg13g2

# SystemVerilog through Yosys' built-in slang frontend. The two clock gates (u_clk_gate, an
# sg13g2_and2_1, and u_cmp_gate, an sg13g2_nor2_1) are kit cells instantiated in the RTL: Yosys
# reads the Liberty cells as black boxes with their pins, so synthesis does not restructure the
# clock's path (the routed netlist holds both as written; flow/figures.py checks the clock pin).
export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sar_cal.sdc

# Two corners, both repaired by the flow: the kit's own stdcell Liberty at the specification's
# supply extremes (slow: ss, 1.08 V, 125 C; fast: ff, 1.32 V, -40 C). Synthesis maps at slow.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
# Hold repaired to 0.1 ns beyond zero, setup to zero (the 40 ns clock leaves room).
export HOLD_SLACK_MARGIN = 0.1

# Floor plan: some 410 cells (39 flops; 5465 um^2, 58 % of the core); the power ring
# (TopMetal1/2, 4.5 um off the core, two 5 um straps 2 um apart) needs a core of 100 um or more
# and 20 um between core and die.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.60

# Routing tracks on the cells' grid, 30 % of each layer held back in global routing.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 binds its leaves and root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers without decap, placed before detailed routing.
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/fill_pre_route.tcl
