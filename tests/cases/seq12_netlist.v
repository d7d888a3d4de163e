module coeda12_seq(CLK, D, RST_N, PD, TEST, CODE, PDA, TEN, DONE);
  \coeda_seq$coeda12_seq.core  core (
    .CLK(CLK),
    .CODE(CODE),
    .D(D),
    .DONE(DONE),
    .PD(PD),
    .PDA(PDA),
    .RST_N(RST_N),
    .TEN(TEN),
    .TEST(TEST)
  );
endmodule

module \coeda_seq$coeda12_seq.core (CLK, D, RST_N, PD, TEST, CODE, PDA, TEN, DONE);
  sky130_fd_sc_hd__dfrtp_1 _100_ (
    .CLK(gated_clock),
    .D(_017_),
    .Q(count[0]),
    .RESET_B(test_clear_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _101_ (
    .CLK(gated_clock),
    .D(_016_),
    .Q(count[1]),
    .RESET_B(test_clear_n)
  );
  sky130_fd_sc_hd__dfstp_1 _102_ (
    .CLK(CLK),
    .D(PD),
    .Q(pd_sync[0]),
    .SET_B(RST_N)
  );
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK(CLK),
    .GATE(clock_enable),
    .GCLK(gated_clock)
  );
  sky130_fd_sc_hd__dlrtp_1 \wake_latch[11].latch  (
    .D(CODE[11]),
    .GATE(PD),
    .Q(code_latch[11]),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__clkinv_1 _070_ (
    .A(count[0]),
    .Y(_017_)
  );
endmodule
