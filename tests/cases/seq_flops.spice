* A cut-down coeda_seq netlist for the tests of coeda.testmode: the flip-flops
* whose state the testmode bench presets, one of them upsized and one behind
* an output buffer, and a gate that it must ignore.
.subckt coeda_seq VDD VSS CLK RST_N PD TEST
XDONE clknet_1_0__leaf_gated_clock _14_ test_clear_n VSS VSS VDD VDD net13 sky130_fd_sc_hd__dfrtp_1
Xcount_0 clknet_1_1__leaf_gated_clock _12_ test_clear_n VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1
Xcount_1 clknet_1_1__leaf_gated_clock _11_ test_clear_n VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_1
Xcount_2 clknet_1_1__leaf_gated_clock _10_ test_clear_n VSS VSS VDD VDD count_2 sky130_fd_sc_hd__dfrtp_2
Xcount_3 clknet_1_1__leaf_gated_clock _09_ test_clear_n VSS VSS VDD VDD count_3 sky130_fd_sc_hd__dfrtp_1
Xcount_4 clknet_1_0__leaf_gated_clock _08_ test_clear_n VSS VSS VDD VDD count_4 sky130_fd_sc_hd__dfrtp_1
Xcount_5 clknet_1_0__leaf_gated_clock _16_ test_clear_n VSS VSS VDD VDD count_5 sky130_fd_sc_hd__dfrtp_1
Xcount_6 clknet_1_0__leaf_gated_clock _15_ test_clear_n VSS VSS VDD VDD count_6 sky130_fd_sc_hd__dfrtp_1
Xcount_7 clknet_1_0__leaf_gated_clock _13_ test_clear_n
+ VSS VSS VDD VDD count_7 sky130_fd_sc_hd__dfrtp_1
Xpd_sync_0 clknet_1_1__leaf_CLK_regs net10 net24 VSS VSS VDD VDD pd_sync_0 sky130_fd_sc_hd__dfstp_1
Xpd_sync_1 clknet_1_0__leaf_CLK_regs pd_sync_0 net24 VSS VSS VDD VDD pd_sync_1 sky130_fd_sc_hd__dfstp_1
Xtest_sync_0 clknet_1_0__leaf_gated_clock net1 test_clear_n VSS VSS VDD VDD test_sync_0 sky130_fd_sc_hd__dfrtp_1
Xtest_sync_1 clknet_1_0__leaf_gated_clock test_sync_0 test_clear_n VSS VSS VDD VDD test_sync_1 sky130_fd_sc_hd__dfrtp_1
X_88_ pd_sync_1 VSS VSS VDD VDD clock_enable sky130_fd_sc_hd__inv_1
.ends coeda_seq
