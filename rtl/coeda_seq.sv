// ------------------------------------------------------------------
// coeda_seq.sv   Input register and test sequencer
// ------------------------------------------------------------------

module coeda_seq #(
    parameter int WIDTH = 8
) (
    input  logic             CLK,
    input  logic             RST_N,
    input  logic             PD,
    input  logic             TEST,
    input  logic [WIDTH-1:0] CODE,
    output logic [WIDTH-1:0] D,
    output logic             PDA,
    output logic             TEN,
    output logic             DONE
);

    // ------------------------------------------------------------------
    // Clears
    // ------------------------------------------------------------------

    // TEST low or PD high clears the test path without a clock, so a test
    // restarted, or cut by power-down while the gate still passes edges,
    // begins again at code 0. The clears are formed in
    // always_comb, which runs once at time zero after the flops start
    // waiting, to let a clear held from time zero reach them in simulation.
    logic reset_n;
    logic test_clear_n;
    logic wake_clear_n;

    always_comb begin
        reset_n      = RST_N;
        test_clear_n = RST_N & TEST & ~PD;
        wake_clear_n = RST_N & ~PD;
    end

    // ------------------------------------------------------------------
    // Power-down and clock gate
    // ------------------------------------------------------------------

    // PD synchroniser, on the free-running clock. Reset presets it to its
    // power-down state, so a reset held in power-down keeps the gate closed.
    logic [1:0] pd_sync;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) pd_sync <= '1;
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

    logic [WIDTH-1:0] code_register;

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) code_register <= '0;
        else          code_register <= CODE;

    // ------------------------------------------------------------------
    // Wake-up code
    // ------------------------------------------------------------------

    // The latch follows CODE while PD is high and holds it when PD falls,
    // so D takes the code at the pins without waiting for the synchroniser.
    // The kit's latch with a true reset is placed by hand, because Yosys
    // folds the reset into the data and gate, and the latch could then
    // close on a mix of 0 and CODE as RST_N rises.
    logic [WIDTH-1:0] code_latch;

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : wake_latch
        sky130_fd_sc_hd__dlrtp_1 latch (
            .D       (CODE[bit_index]),
            .GATE    (PD),
            .RESET_B (reset_n),
            .Q       (code_latch[bit_index])
        );
    end

    // D moves from the latch to the register on the falling edge after the
    // first gated rising edge, half a period after the register has loaded,
    // so the switch never races the register's clock-to-output delay. The
    // rising edge is waited for because a PD pulse shorter than the
    // synchroniser leaves the gate open, and a falling edge can follow
    // release at once.
    logic register_loaded;
    logic register_selected;

    always_ff @(posedge gated_clock or negedge wake_clear_n)
        if (!wake_clear_n) register_loaded <= 1'b0;
        else               register_loaded <= 1'b1;

    always_ff @(negedge gated_clock or negedge wake_clear_n)
        if (!wake_clear_n) register_selected <= 1'b0;
        else               register_selected <= register_loaded;

    logic [WIDTH-1:0] code_selected;

    assign code_selected = register_selected ? code_register : code_latch;

    // ------------------------------------------------------------------
    // Test counter
    // ------------------------------------------------------------------

    // TEST synchroniser, shifts in a 1 after the clear is released
    logic [1:0] test_sync;

    always_ff @(posedge gated_clock or negedge test_clear_n)
        if (!test_clear_n) test_sync <= '0;
        else               test_sync <= {test_sync[0], 1'b1};

    // Count, hold the last code, then flag. At 12 bits a phase bit sits
    // below the code, so each code is held for two periods, time that the
    // slower network needs to settle at 1 MHz.
    localparam int PHASE_BITS = WIDTH > 8 ? 1 : 0;

    logic [WIDTH+PHASE_BITS-1:0] count;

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
    assign D   = PD ? '0 : (TEST ? count[PHASE_BITS +: WIDTH] : code_selected);

endmodule
