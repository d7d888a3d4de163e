// ------------------------------------------------------------------
// coeda_seq.sv   Input register and test sequencer
// ------------------------------------------------------------------

module coeda_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       TEST,
    input  logic [7:0] CODE,
    output logic [7:0] D,
    output logic       PDA,
    output logic       TEN,
    output logic       DONE
);

    // ------------------------------------------------------------------
    // Clears
    // ------------------------------------------------------------------

    // TEST low clears the test path without a clock, so a test restarted
    // while the clock is gated begins at code 0. The clears are formed in
    // always_comb, which runs once at time zero after the flops start
    // waiting, to let a clear held from time zero reach them in simulation.
    logic reset_n;
    logic test_clear_n;

    always_comb begin
        reset_n      = RST_N;
        test_clear_n = RST_N & TEST;
    end

    // ------------------------------------------------------------------
    // Power-down and clock gate
    // ------------------------------------------------------------------

    // PD synchroniser, on the free-running clock
    logic [1:0] pd_sync;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) pd_sync <= '0;
        else          pd_sync <= {pd_sync[0], PD};

    // The gate's enable comes from the synchroniser, never from PD itself,
    // so it only changes just after a rising edge while the latch is closed.
    logic clock_enable;
    logic gated_clock;

    assign clock_enable = ~pd_sync[1];

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (gated_clock)
    );

    // ------------------------------------------------------------------
    // Code register
    // ------------------------------------------------------------------

    logic [7:0] code_register;

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) code_register <= '0;
        else          code_register <= CODE;

    // ------------------------------------------------------------------
    // Test counter
    // ------------------------------------------------------------------

    // TEST synchroniser, shifts in a 1 after the clear is released
    logic [1:0] test_sync;

    always_ff @(posedge gated_clock or negedge test_clear_n)
        if (!test_clear_n) test_sync <= '0;
        else               test_sync <= {test_sync[0], 1'b1};

    // count, hold at 255, then flag
    logic [7:0] count;

    always_ff @(posedge gated_clock or negedge test_clear_n)
        if (!test_clear_n) begin
            count <= '0;
            DONE  <= 1'b0;
        end else if (test_sync[1]) begin
            if (&count) DONE  <= 1'b1;
            else        count <= count + 8'd1;
        end

    // ------------------------------------------------------------------
    // Modes
    // ------------------------------------------------------------------

    // TEN and the D select follow TEST and PD without a clock, so the test
    // pin is connected exactly while D shows the counter. The counter sits at
    // 0 until the synchroniser lets it step.
    assign PDA = PD;
    assign TEN = TEST & ~PD;
    assign D   = PD ? 8'd0 : (TEST ? count : code_register);

endmodule
