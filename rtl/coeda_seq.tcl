# ------------------------------------------------------------------
# coeda_seq.tcl   Yosys synthesis of coeda_seq onto sky130_fd_sc_hd
# ------------------------------------------------------------------

yosys -import

set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set top      coeda_seq
set netlist  build/seq/coeda_seq.v

# Keep out cells with extra supplies, because the SPICE writer ties only
# VGND, VNB, VPB and VPWR, and keep out the probe, spare and delay cells.
set dont_use {}
foreach pattern {
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__probe*
    sky130_fd_sc_hd__macro_*
    sky130_fd_sc_hd__clkdlybuf*
    sky130_fd_sc_hd__dlygate*
    sky130_fd_sc_hd__dlymetal*
} {
    lappend dont_use -dont_use $pattern
}

# ------------------------------------------------------------------
# Read
# ------------------------------------------------------------------

read_liberty -lib $liberty

# The 12-bit top keeps its core instance, so the testbench probes the
# same hierarchical names in the RTL and in this netlist.
read_slang rtl/coeda_seq.sv rtl/coeda12_seq.sv --top $top --keep-hierarchy
hierarchy -check -top $top

# ------------------------------------------------------------------
# Map
# ------------------------------------------------------------------

synth -top $top
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants and port-to-port wires become cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

# ------------------------------------------------------------------
# Check and write
# ------------------------------------------------------------------

check -assert -noinit
stat -liberty $liberty

file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
