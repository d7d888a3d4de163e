* A cut-down coeda_seq netlist for the tests of coeda.seq: the storage cells of
* seq_netlist.v, one upsized, behind a clock buffer and a hold delay cell.
.subckt coeda_seq VDD VSS CLK RST_N PD TEST CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ D7 D6 D5 D4 D3 D2 D1 D0 PDA TEN DONE
Xcount_0 clknet_0_gated_clock _012_ test_clear_n VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1
Xcount_1 clknet_0_gated_clock _013_ test_clear_n
+ VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_2
Xpd_sync_0 CLK net10 RST_N VSS VSS VDD VDD pd_sync_0 sky130_fd_sc_hd__dfstp_1
Xclock_gate CLK clock_enable VSS VSS VDD VDD gated_clock sky130_fd_sc_hd__dlclkp_1
Xlatch_0 CODE0 PD RST_N VSS VSS VDD VDD code_latch_0 sky130_fd_sc_hd__dlrtp_1
X_048_ count_0 VSS VSS VDD VDD _012_ sky130_fd_sc_hd__clkinv_1
Xclkbuf gated_clock VSS VSS VDD VDD clknet_0_gated_clock sky130_fd_sc_hd__clkbuf_4
Xhold PD VSS VSS VDD VDD net10 sky130_fd_sc_hd__dlygate4sd3_1
.ends coeda_seq
