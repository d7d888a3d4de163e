* A cut-down coeda_seq netlist for the tests of coeda.testmode: the flip-flops
* whose state the testmode bench presets, and one gate that it must ignore.
.subckt coeda_seq VDD VSS CLK RST_N PD TEST
X_107_ gated_clock _005_ test_clear_n VSS VSS VDD VDD DONE sky130_fd_sc_hd__dfrtp_1
X_108_ gated_clock _004_ test_clear_n VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1
X_109_ gated_clock _003_ test_clear_n VSS VSS VDD VDD count_1 sky130_fd_sc_hd__dfrtp_1
X_110_ gated_clock _002_ test_clear_n VSS VSS VDD VDD count_2 sky130_fd_sc_hd__dfrtp_1
X_111_ gated_clock _001_ test_clear_n VSS VSS VDD VDD count_3 sky130_fd_sc_hd__dfrtp_1
X_112_ gated_clock _000_ test_clear_n VSS VSS VDD VDD count_4 sky130_fd_sc_hd__dfrtp_1
X_113_ gated_clock _008_ test_clear_n VSS VSS VDD VDD count_5 sky130_fd_sc_hd__dfrtp_1
X_114_ gated_clock _007_ test_clear_n VSS VSS VDD VDD count_6 sky130_fd_sc_hd__dfrtp_1
X_115_ gated_clock _006_ test_clear_n
+ VSS VSS VDD VDD count_7 sky130_fd_sc_hd__dfrtp_1
X_116_ CLK PD RST_N VSS VSS VDD VDD pd_sync_0 sky130_fd_sc_hd__dfstp_1
X_117_ CLK pd_sync_0 RST_N VSS VSS VDD VDD pd_sync_1 sky130_fd_sc_hd__dfstp_1
X_128_ gated_clock _047_ test_clear_n VSS VSS VDD VDD test_sync_0 sky130_fd_sc_hd__dfrtp_1
X_129_ gated_clock test_sync_0 test_clear_n VSS VSS VDD VDD test_sync_1 sky130_fd_sc_hd__dfrtp_1
X_049_ pd_sync_1 VSS VSS VDD VDD clock_enable sky130_fd_sc_hd__clkinv_1
.ends coeda_seq
