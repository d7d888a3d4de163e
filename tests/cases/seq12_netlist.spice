* A cut-down coeda12_seq netlist for the tests of coeda.seq: the storage cells of
* seq12_netlist.v, with the phase bit count_0 below the code's count_1.
.subckt coeda12_seq VDD VSS CLK RST_N PD TEST CODE11 CODE10 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4
+ CODE3 CODE2 CODE1 CODE0 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN DONE
Xcount_0 clknet_0_gated_clock _017_ test_clear_n VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1
Xcount_1 clknet_0_gated_clock _016_ test_clear_n VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_1
Xpd_sync_0 CLK net14 RST_N VSS VSS VDD VDD pd_sync_0 sky130_fd_sc_hd__dfstp_1
Xclock_gate CLK clock_enable VSS VSS VDD VDD gated_clock sky130_fd_sc_hd__dlclkp_1
Xwake_latch_11_latch CODE11 PD RST_N VSS VSS VDD VDD code_latch_11 sky130_fd_sc_hd__dlrtp_1
X_070_ count_0 VSS VSS VDD VDD _017_ sky130_fd_sc_hd__clkinv_1
Xclkbuf gated_clock VSS VSS VDD VDD clknet_0_gated_clock sky130_fd_sc_hd__clkbuf_2
.ends coeda12_seq
