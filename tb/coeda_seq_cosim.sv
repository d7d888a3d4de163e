// ------------------------------------------------------------------
// coeda_seq_cosim.sv   Routed sequencer behind ngspice's d_cosim
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit
// first in the instance line.
module coeda_seq_cosim (
    input  logic [11:0] pins,
    output logic [10:0] outputs
);

    coeda_seq sequencer (
        .CLK   (pins[11]),
        .RST_N (pins[10]),
        .PD    (pins[9]),
        .TEST  (pins[8]),
        .CODE  (pins[7:0]),
        .D     (outputs[10:3]),
        .PDA   (outputs[2]),
        .TEN   (outputs[1]),
        .DONE  (outputs[0])
    );

endmodule
