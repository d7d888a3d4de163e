# ------------------------------------------------------------------
# config.mk   OpenROAD flow settings for coeda_seq
# ------------------------------------------------------------------

export COEDA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export COEDA_ROOT := $(patsubst %/,%,$(dir $(COEDA_FLOW)))

export DESIGN_NAME     = coeda_seq
export DESIGN_NICKNAME = coeda_seq
export PLATFORM        = sky130hd

# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------

export VERILOG_FILES      = $(COEDA_ROOT)/rtl/coeda_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(COEDA_FLOW)/constraint.sdc

# The flow clears SDC_FILE after synthesis, and the clock tree step
# reads the constraints again under this name.
export COEDA_SDC          = $(SDC_FILE)

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The repair works against both slow libraries. At 1.60 V the cells are
# slower cold than hot, an inv_1 by about a quarter and a dfrtp_1 by 4 %.
export CORNERS        = hot cold fast
export HOT_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
export IO_CONSTRAINTS   = $(COEDA_FLOW)/pins.tcl

# ------------------------------------------------------------------
# Repair and routing
# ------------------------------------------------------------------

# Only the gated clock gets a tree. CLK itself reaches just the PD
# synchroniser and the clock gate, and a buffer on it would switch all
# through power-down, where the logic's budget is 0.35 uA. Small buffers
# keep the tree's leakage down too.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -clk_nets gated_clock -buf_list sky130_fd_sc_hd__clkbuf_2

# The macro's DRC reads the routed GDS into Magic, whose full rules find
# licon.8a in the clkdlybuf4s15 cells, so input and hold buffers come
# from the other delay and buffer cells.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(COEDA_FLOW)/cts.tcl
export OR_SEED                = 7
export NUM_CORES              = 2
