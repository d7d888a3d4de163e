// ------------------------------------------------------------------
// coeda_seq_reset_tb.sv   Unknown outputs of the sequencer after reset
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module coeda_seq_reset_tb #(
    parameter int WIDTH = 8
);

    localparam real              PERIOD       = 20.0;
    localparam int               STATES       = 8;
    localparam int               BITS         = WIDTH + 3;
    localparam int               RESET_CYCLES = 4;
    localparam int               AFTER_CYCLES = 12;
    localparam logic [WIDTH-1:0] CODE         = 12'h5A5;   // A5 at 8 bits

    // Every flop starts unknown, so the run begins with RST_N high and
    // reads nothing until RST_N has fallen.
    logic CLK      = 1'b0;
    logic RST_N    = 1'b1;
    bit   sampling = 1'b0;

    always #(PERIOD / 2) CLK = ~CLK;

    // ------------------------------------------------------------------
    // One sequencer for each input state
    // ------------------------------------------------------------------

    // State bits: 2 stops the clock low, 1 is PD and 0 is TEST.
    wire  [BITS-1:0] outputs [STATES];
    int              unknown [STATES][BITS];

    for (genvar state = 0; state < STATES; state++) begin : instance_of_state
        localparam logic [2:0] INPUTS = state;

        logic [WIDTH-1:0] D;
        logic             PDA;
        logic             TEN;
        logic             DONE;

        if (WIDTH == 8) begin : sequencer
            coeda_seq dut (
                .CLK   (INPUTS[2] ? 1'b0 : CLK),
                .RST_N (RST_N),
                .PD    (INPUTS[1]),
                .TEST  (INPUTS[0]),
                .CODE  (CODE),
                .D     (D),
                .PDA   (PDA),
                .TEN   (TEN),
                .DONE  (DONE)
            );
        end else begin : sequencer
            coeda12_seq dut (
                .CLK   (INPUTS[2] ? 1'b0 : CLK),
                .RST_N (RST_N),
                .PD    (INPUTS[1]),
                .TEST  (INPUTS[0]),
                .CODE  (CODE),
                .D     (D),
                .PDA   (PDA),
                .TEN   (TEN),
                .DONE  (DONE)
            );
        end

        assign outputs[state] = {DONE, TEN, PDA, D};
    end

    // ------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------

    // Read 3 ns after each clock edge, clear of the cells' unit delay
    always @(CLK) begin
        logic [BITS-1:0] word;
        #3;
        if (sampling)
            for (int state = 0; state < STATES; state++) begin
                word = outputs[state];
                for (int bit_index = 0; bit_index < BITS; bit_index++)
                    if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1) begin
                        if (unknown[state][bit_index] == 0)
                            $display("unknown: %0.1f ns, PD %0d TEST %0d clock %s, %s",
                                     $realtime, state[1], state[0], state[2] ? "stopped" : "running",
                                     name_of(bit_index));
                        unknown[state][bit_index]++;
                    end
            end
    end

    function automatic string name_of(input int bit_index);
        case (bit_index)
            WIDTH:     return "PDA";
            WIDTH + 1: return "TEN";
            WIDTH + 2: return "DONE";
            default:   return $sformatf("D[%0d]", bit_index);
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    int reset_x;
    int samples;

    always @(CLK) if (sampling) samples++;

    initial begin
        repeat (2) @(negedge CLK);
        #2;
        RST_N    = 1'b0;
        #1;
        sampling = 1'b1;
        repeat (RESET_CYCLES) @(negedge CLK);
        #2;
        RST_N = 1'b1;
        repeat (AFTER_CYCLES) @(negedge CLK);
        #5;
        sampling = 1'b0;

        reset_x = 0;
        foreach (unknown[state, bit_index]) if (unknown[state][bit_index] > 0) reset_x++;
        $display("samples = %0d", samples);
        $display("reset_x = %0d", reset_x);
        $finish;
    end

endmodule
