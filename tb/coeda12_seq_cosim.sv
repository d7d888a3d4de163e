// ------------------------------------------------------------------
// coeda12_seq_cosim.sv   Routed 12-bit sequencer behind ngspice's d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit
// first in the instance line.
module coeda12_seq_cosim (
    input  logic [15:0] pins,
    output logic [14:0] outputs
);

    wire clock = pins[15];

    coeda12_seq sequencer (
        .CLK   (clock),
        .RST_N (pins[14]),
        .PD    (pins[13]),
        .TEST  (pins[12]),
        .CODE  (pins[11:0]),
        .D     (outputs[14:3]),
        .PDA   (outputs[2]),
        .TEN   (outputs[1]),
        .DONE  (outputs[0])
    );

    // ------------------------------------------------------------------
    // Start code
    // ------------------------------------------------------------------

    // With +start=N the first counting edge after TEST rises loads code N
    // in the first of its two periods, so a bench can run a short stretch
    // of the test. The routed counter flops' D pins are forced from the
    // falling edge before that edge to the falling edge after it, which
    // leaves the routed netlist as it is. The forced pins come from the
    // include that scripts/start_code.py writes from the routed netlist.
    logic [11:0] start_code;
    wire         test_synchronised;
    bit          start_pending = 1'b0;
    int          start;

    `include "coeda12_seq_start.vh"

    initial
        if ($value$plusargs("start=%d", start)) begin
            if (start < 0 || start > 4095)
                $fatal(1, "coeda12_seq_cosim: +start=%0d is not a 12-bit code", start);
            start_code    = start;
            start_pending = 1'b1;
        end

    // A clear before the edge (TEST low, PD or RST_N) keeps the start for
    // the next test.
    always @(posedge test_synchronised)
        if (start_pending) begin
            @(negedge clock);
            force_start;
            @(posedge clock or negedge test_synchronised);
            start_pending = !test_synchronised;
            if (test_synchronised) @(negedge clock);
            release_start;
        end

endmodule
