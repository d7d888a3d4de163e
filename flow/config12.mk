# ------------------------------------------------------------------
# config12.mk   OpenROAD flow settings for coeda12_seq
# ------------------------------------------------------------------

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

export DESIGN_NAME     = coeda12_seq
export DESIGN_NICKNAME = coeda12_seq
export VERILOG_FILES   = $(COEDA_ROOT)/rtl/coeda_seq.sv $(COEDA_ROOT)/rtl/coeda12_seq.sv

# The flattened netlist names the gated clock after the core instance.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -clk_nets core.gated_clock -buf_list sky130_fd_sc_hd__clkbuf_2
