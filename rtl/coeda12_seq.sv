// ------------------------------------------------------------------
// coeda12_seq.sv   Sequencer of the 12-bit macro
// ------------------------------------------------------------------

module coeda12_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        TEST,
    input  logic [11:0] CODE,
    output logic [11:0] D,
    output logic        PDA,
    output logic        TEN,
    output logic        DONE
);

    coeda_seq #(.WIDTH(12)) core (
        .CLK   (CLK),
        .RST_N (RST_N),
        .PD    (PD),
        .TEST  (TEST),
        .CODE  (CODE),
        .D     (D),
        .PDA   (PDA),
        .TEN   (TEN),
        .DONE  (DONE)
    );

endmodule
