# ORFS design configuration of the SAR calibration logic
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_cal
export DESIGN_NICKNAME = sar_cal
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_cal.sdc
# The CTS stage unsets SDC_FILE, so its hook reads the constraints under a name of our own.
export SAR_SDC = $(SDC_FILE)

# Corners
# The supply range is 1.08 to 1.32 V, so slow and fast are the kit's 1.08 V and 1.32 V views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# Leakage
# The logic stays powered through power-down, so it avoids the same leaky cells as the
# gate netlist for ngspice (SAR logic design notes, Leakage of the first netlist).
export DONT_USE_CELLS = sg13g2_mux2_1 sg13g2_mux2_2 sg13g2_mux4_1 sg13g2_xor2_1 sg13g2_xnor2_1 \
    sg13g2_and2_1 sg13g2_and2_2 sg13g2_and3_1 sg13g2_and3_2 sg13g2_and4_1 sg13g2_and4_2 \
    sg13g2_a21o_1 sg13g2_a21o_2 sg13g2_nand2b_1 sg13g2_nand2b_2 sg13g2_nor2b_1 \
    sg13g2_nor2b_2 sg13g2_nand3b_1 sg13g2_or2_1 sg13g2_or2_2 sg13g2_or3_1 sg13g2_or3_2 \
    sg13g2_or4_1 sg13g2_or4_2

# Floorplan
# The core leaves 17.5 um for the platform's supply rings, is a whole number of sites
# (0.48 um) and rows (3.78 um), and is over 53.6 um tall, which the platform's TopMetal2
# straps need.
export DIE_AREA = 0 0 97.92 98.28
export CORE_AREA = 17.76 18.9 80.16 79.38
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/hand_place.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too. The tree starts at clock_gate, because
# with CLK as a root the stock arguments put a buffer ahead of clock_stop and strobe.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clock \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Routing and fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
