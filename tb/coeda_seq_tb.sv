// ------------------------------------------------------------------
// coeda_seq_tb.sv   Self-checking testbench of the sequencer
// ------------------------------------------------------------------

`timescale 1ns / 1ps

// ------------------------------------------------------------------
// Analog part
// ------------------------------------------------------------------

// OUT reads -1 V for a D with an unknown bit, a level that no check accepts.
// ATEST falls to 0 V through the tester's 1 Mohm while the mux is open.
module coeda_analog_model #(
    parameter int WIDTH = 8
) (
    input  logic [WIDTH-1:0] D,
    input  logic             PDA,
    input  logic             TEN,
    output real              OUT,
    output real              ATEST
);

    localparam real VREFL = 0.2;
    localparam real VREFH = 0.8;
    localparam real LSB   = (VREFH - VREFL) / (WIDTH > 8 ? 4368.0 : 272.0);

    always @* begin
        if (PDA === 1'b1)          OUT = VREFL;
        else if ($isunknown(D))    OUT = -1.0;
        else if (PDA === 1'b0)     OUT = VREFL + LSB * D;
        else                       OUT = -1.0;

        if (TEN === 1'b1)          ATEST = OUT;
        else if (TEN === 1'b0)     ATEST = 0.0;
        else                       ATEST = -1.0;
    end

endmodule

// ------------------------------------------------------------------
// Testbench
// ------------------------------------------------------------------

module coeda_seq_tb #(
    parameter int WIDTH = 8
);

    localparam int  TOP       = 2 ** WIDTH - 1;
    localparam int  PER_CODE  = WIDTH > 8 ? 2 : 1;
    localparam real PERIOD    = 20.0;
    localparam real VREFL     = 0.2;
    localparam real LSB       = 0.6 / (WIDTH > 8 ? 4368.0 : 272.0);
    localparam real TOLERANCE = 0.1 * LSB;
    localparam int  SEED      = 20261;
    localparam int  PRINTED   = 40;

    // Outputs are read this long after an asynchronous input moves, since
    // a clear reaches a flop's output after the cell's 1 ns unit delay.
    localparam real SETTLE    = 2.0;

    logic             CLK   = 1'b0;
    logic             RST_N = 1'b1;
    logic             PD    = 1'b0;
    logic             TEST  = 1'b0;
    logic [WIDTH-1:0] CODE  = '0;
    logic [WIDTH-1:0] D;
    logic             PDA;
    logic             TEN;
    logic             DONE;
    real              OUT;
    real              ATEST;

    // The 12-bit top holds the sequencer as its instance core, in the
    // RTL and in the synthesised netlist alike.
    if (WIDTH == 8) begin : sequencer
        wire             gated_clock;
        wire [WIDTH-1:0] code_register;

        coeda_seq dut (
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

        assign gated_clock   = dut.clock_gate.GCLK;
        assign code_register = dut.code_register;
    end else begin : sequencer
        wire             gated_clock;
        wire [WIDTH-1:0] code_register;

        coeda12_seq dut (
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

        assign gated_clock   = dut.core.clock_gate.GCLK;
        assign code_register = dut.core.code_register;
    end

    coeda_analog_model #(.WIDTH(WIDTH)) analog (
        .D     (D),
        .PDA   (PDA),
        .TEN   (TEN),
        .OUT   (OUT),
        .ATEST (ATEST)
    );

    // ------------------------------------------------------------------
    // Clock and probes
    // ------------------------------------------------------------------

    // A stopped clock rests low, and a restarted one keeps its phase.
    logic clock_running = 1'b1;

    always #(PERIOD / 2) CLK = clock_running ? ~CLK : 1'b0;

    // The clock gate's output is probed by its instance name, which the
    // RTL places by hand and synthesis keeps.
    int gated_edges = 0;

    always @(posedge sequencer.gated_clock) gated_edges++;

    // ------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------

    int    failures          = 0;
    int    checks            = 0;
    int    sequence_failures = 0;
    int    sequence_checks   = 0;
    string sequence_name;
    int    seed              = SEED;

    task automatic miss(input string text);
        failures++;
        sequence_failures++;
        if (failures <= PRINTED)
            $display("miss: %0.2f ns, %s, %s", $realtime, sequence_name, text);
    endtask

    task automatic check(input bit condition, input string text);
        checks++;
        sequence_checks++;
        if (!condition) miss(text);
    endtask

    task automatic begin_sequence(input string name);
        sequence_name     = name;
        sequence_failures = 0;
        sequence_checks   = 0;
    endtask

    task automatic end_sequence;
        $display("%-40s %6d checks %6d misses", sequence_name, sequence_checks, sequence_failures);
    endtask

    function automatic real level(input logic [WIDTH-1:0] code);
        return VREFL + LSB * code;
    endfunction

    // At 12 bits the upper nibble is repeated inverted above a code, so
    // that every bit moves between the codes below.
    function automatic logic [WIDTH-1:0] wide(input logic [7:0] code);
        return {~code[7:4], code};
    endfunction

    function automatic bit near(input real value, input real target);
        return value > target - TOLERANCE && value < target + TOLERANCE;
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task automatic expect_awake(input string where, input logic [WIDTH-1:0] code);
        check(D === code, $sformatf("%s, D %0d expected %0d", where, D, code));
        check(PDA === 1'b0, $sformatf("%s, PDA %b expected 0", where, PDA));
        check(near(OUT, level(code)), $sformatf("%s, OUT %0.4f V expected %0.4f V", where, OUT, level(code)));
    endtask

    task automatic expect_asleep(input string where);
        check(D === '0, $sformatf("%s, D %0d expected 0 in power-down", where, D));
        check(PDA === 1'b1, $sformatf("%s, PDA %b expected 1", where, PDA));
        check(TEN === 1'b0, $sformatf("%s, TEN %b expected 0", where, TEN));
        check(DONE === 1'b0, $sformatf("%s, DONE %b expected 0", where, DONE));
        check(near(OUT, VREFL), $sformatf("%s, OUT %0.4f V expected VREFL", where, OUT));
        check(near(ATEST, 0.0), $sformatf("%s, ATEST %0.4f V expected open", where, ATEST));
    endtask

    task automatic expect_normal(input string where, input logic [WIDTH-1:0] code);
        expect_awake(where, code);
        check(TEN === 1'b0, $sformatf("%s, TEN %b expected 0", where, TEN));
        check(DONE === 1'b0, $sformatf("%s, DONE %b expected 0", where, DONE));
        check(near(ATEST, 0.0), $sformatf("%s, ATEST %0.4f V expected open", where, ATEST));
    endtask

    task automatic expect_test(input string where, input logic [WIDTH-1:0] code, input logic done);
        expect_awake(where, code);
        check(TEN === 1'b1, $sformatf("%s, TEN %b expected 1", where, TEN));
        check(DONE === done, $sformatf("%s, DONE %b expected %b", where, DONE, done));
        check(near(ATEST, level(code)), $sformatf("%s, ATEST %0.4f V expected %0.4f V", where, ATEST, level(code)));
    endtask

    // ------------------------------------------------------------------
    // Stimulus steps
    // ------------------------------------------------------------------

    // Inputs move 2 ns after a falling edge and are read 3 ns after an
    // edge, clear of the cells' 1 ns unit delay.
    task automatic low_phase;
        @(negedge CLK);
        #2;
    endtask

    task automatic after_rise;
        @(posedge CLK);
        #3;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic reset_awake;
        low_phase;
        {PD, TEST, CODE} = '0;
        RST_N            = 1'b0;
        cycles(3);
        low_phase;
        RST_N = 1'b1;
        cycles(4);
        #3;
    endtask

    // Write a code and see it taken by the rising edge and by no other
    task automatic write_code(input string where, input logic [WIDTH-1:0] code);
        logic [WIDTH-1:0] previous;
        low_phase;
        previous = D;
        CODE     = code;
        #(PERIOD / 2 - 3);
        expect_normal({where, ", before the rising edge"}, previous);
        after_rise;
        expect_normal({where, ", after the rising edge"}, code);
        CODE = ~code;
        #4;
        expect_normal({where, ", CODE moved while CLK is high"}, code);
        CODE = code;
    endtask

    // Register a code, then raise TEST in the low phase
    task automatic start_test(input logic [WIDTH-1:0] code);
        write_code("before the test", code);
        low_phase;
        TEST = 1'b1;
    endtask

    // Check the test counter over a number of rising edges, where the
    // first edges only fill the TEST synchroniser.
    task automatic run_test(input string where, input int fill, input int edges);
        int   expected;
        logic done;
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            after_rise;
            expected = edge_index <= fill ? 0 : (edge_index - fill) / PER_CODE;
            done     = expected > TOP;
            if (expected > TOP) expected = TOP;
            expect_test($sformatf("%s, edge %0d", where, edge_index), expected, done);
            @(negedge CLK);
            #3;
            expect_test($sformatf("%s, after edge %0d", where, edge_index), expected, done);
        end
    endtask

    // After a restart that the bench cannot time to the edge, the counter
    // must rest at 0 for at least the synchroniser's two edges and the
    // rest of code 0's periods, and then step by one.
    task automatic run_restart(input string where, input int edges);
        int zeros;
        int expected;
        int held;
        zeros    = 0;
        expected = 0;
        held     = 0;
        for (int edge_index = 1; edge_index <= edges; edge_index++) begin
            after_rise;
            if (expected == 0 && D === '0) begin
                zeros++;
            end else if (expected == 0 || held == PER_CODE) begin
                expected++;
                held = 1;
            end else begin
                held++;
            end
            expect_test($sformatf("%s, edge %0d", where, edge_index), expected, 1'b0);
        end
        check(zeros >= 1 + PER_CODE,
              $sformatf("%s, code 0 held for %0d edges, expected %0d or more", where, zeros, 1 + PER_CODE));
        check(expected > 0, $sformatf("%s, counter never stepped in %0d edges", where, edges));
    endtask

    // Sample D every 0.5 ns, off the 0.5 ns grid of the stimulus, for a
    // number of clock periods. D must show one of two codes, the first
    // never after the second.
    task automatic watch_release(input string where, input logic [WIDTH-1:0] first,
                                 input logic [WIDTH-1:0] second, input logic [WIDTH-1:0] at_release,
                                 input int periods);
        bit    seen_second;
        string wrong;
        seen_second = 0;
        wrong       = "";
        #0.25;
        check(D === at_release, $sformatf("%s, D %0d at release, expected %0d", where, D, at_release));
        repeat (periods * 2 * PERIOD) begin
            if (wrong == "" && !(D === second || (D === first && !seen_second)))
                wrong = $sformatf("%s, D %0d at %0.2f ns, expected %0d then %0d", where, D, $realtime, first, second);
            if (D === second) seen_second = 1;
            #0.5;
        end
        check(wrong == "", wrong);
        check(D === second, $sformatf("%s, D %0d at the end, expected %0d", where, D, second));
    endtask

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------

    task automatic codes_on_the_rising_edge;
        begin_sequence("codes registered on the rising edge");
        reset_awake;
        expect_normal("after reset", '0);
        for (int index = 0; index < 48; index++)
            write_code($sformatf("code %0d", index), $random(seed));
        write_code($sformatf("code %0d", TOP), TOP);
        write_code("code 0", '0);
        end_sequence;
    endtask

    task automatic power_down_forces_zero;
        logic [WIDTH-1:0] held;
        int               edges_before;
        begin_sequence("PD forces D to 0 and holds the register");
        write_code("before power-down", wide(8'd150));

        // clock stopped
        low_phase;
        clock_running = 1'b0;
        #(2 * PERIOD);
        PD = 1'b1;
        #0.5;
        expect_asleep("PD raised, clock stopped");
        #(3 * PERIOD);
        expect_asleep("PD high, clock stopped");
        clock_running = 1'b1;

        // Clock running, CODE moving. The gate still passes the two edges
        // that fill the PD synchroniser, so the register holds from the third.
        cycles(2);
        low_phase;
        held         = sequencer.code_register;
        edges_before = gated_edges;
        for (int index = 0; index < 8; index++) begin
            CODE = $random(seed);
            after_rise;
            expect_asleep($sformatf("PD high, cycle %0d", index));
            low_phase;
        end
        check(gated_edges == edges_before,
              $sformatf("%0d gated edges in power-down, expected none", gated_edges - edges_before));
        check(sequencer.code_register === held,
              $sformatf("register moved from %0d to %0d in power-down", held, sequencer.code_register));
        PD = 1'b0;
        watch_release("release", CODE, CODE, CODE, 8);
        end_sequence;
    endtask

    task automatic code_written_in_power_down;
        begin_sequence("code written in power-down reaches D");

        // release between edges, clock running
        write_code("before power-down", wide(8'd201));
        low_phase;
        PD = 1'b1;
        cycles(3);
        low_phase;
        CODE = wide(8'd60);
        after_rise;
        #2;
        PD = 1'b0;
        watch_release("release with clock running", wide(8'd60), wide(8'd60), wide(8'd60), 12);
        expect_normal("after release", wide(8'd60));
        write_code("first write after release", wide(8'd61));

        // release with the clock stopped
        low_phase;
        PD = 1'b1;
        cycles(3);
        low_phase;
        clock_running = 1'b0;
        CODE          = wide(8'd128);
        #(2 * PERIOD);
        PD = 1'b0;
        watch_release("release, clock stopped", wide(8'd128), wide(8'd128), wide(8'd128), 6);
        clock_running = 1'b1;
        watch_release("clock restarted", wide(8'd128), wide(8'd128), wide(8'd128), 10);
        write_code("first write after restart", wide(8'd17));

        // Pulses shorter than the PD synchroniser leave the gate open, so
        // a gated falling edge can follow release before the register has
        // taken the written code.
        for (int start = 3; start <= 12; start += 9) begin
            for (int width = 3; width <= 9; width += 6) begin
                write_code("before a short PD", wide(8'd17));
                @(posedge CLK);
                #(start);
                PD   = 1'b1;
                CODE = wide(8'd230);
                #(width);
                PD = 1'b0;
                watch_release($sformatf("PD pulse of %0d ns at %0d ns", width, start),
                              wide(8'd230), wide(8'd230), wide(8'd230), 8);
            end
        end
        end_sequence;
    endtask

    task automatic reset_in_power_down;
        int edges_before;
        begin_sequence("RST_N in power-down keeps the gate closed");

        // reset after the gate has closed
        write_code("before power-down", wide(8'd99));
        low_phase;
        PD = 1'b1;
        cycles(3);
        low_phase;
        edges_before = gated_edges;
        RST_N        = 1'b0;
        for (int index = 0; index < 10; index++) begin
            after_rise;
            expect_asleep($sformatf("RST_N low, cycle %0d", index));
        end
        low_phase;
        RST_N = 1'b1;
        CODE  = wide(8'd77);
        cycles(5);
        check(gated_edges == edges_before,
              $sformatf("%0d gated edges with RST_N low in power-down, expected none", gated_edges - edges_before));
        low_phase;
        PD = 1'b0;
        watch_release("release after reset", wide(8'd77), wide(8'd77), wide(8'd77), 8);
        check(gated_edges > edges_before, "clock gate still closed after release");
        write_code("first write after release", wide(8'd78));

        // reset and power-down together
        after_rise;
        edges_before = gated_edges;
        RST_N        = 1'b0;
        PD           = 1'b1;
        for (int index = 0; index < 10; index++) begin
            after_rise;
            expect_asleep($sformatf("RST_N and PD together, cycle %0d", index));
        end
        check(gated_edges == edges_before,
              $sformatf("%0d gated edges after RST_N and PD together, expected none", gated_edges - edges_before));
        low_phase;
        RST_N = 1'b1;
        cycles(3);
        low_phase;
        PD = 1'b0;
        watch_release("release after reset with PD", wide(8'd78), wide(8'd78), wide(8'd78), 8);
        end_sequence;
    endtask

    // CODE moves from the code written in power-down to the next one a
    // few ns before or after PD falls, and PD falls a few ns either side
    // of a rising edge. The latch closes as PD falls, and the register
    // takes over once the gate opens.
    task automatic release_near_edge;
        logic [WIDTH-1:0] stale_code;
        logic [WIDTH-1:0] written_code;
        logic [WIDTH-1:0] next_code;
        real              offset;
        real              skew;
        stale_code   = wide(8'h0F);
        written_code = wide(8'h5A);
        next_code    = wide(8'hA5);
        begin_sequence("PD released near a rising edge");
        for (int offset_step = -8; offset_step <= 8; offset_step++) begin
            for (int skew_sign = -1; skew_sign <= 1; skew_sign += 2) begin
                offset = 0.5 * offset_step;
                skew   = 2.0 * skew_sign;
                write_code("stale code", stale_code);
                low_phase;
                PD   = 1'b1;
                CODE = written_code;
                cycles(4);
                @(posedge CLK);
                if (skew < 0) begin
                    #(PERIOD + offset + skew);
                    CODE = next_code;
                    #(-skew);
                    PD = 1'b0;
                    watch_release($sformatf("PD at %+0.1f ns, CODE %+0.0f ns", offset, skew),
                                  next_code, next_code, next_code, 6);
                end else begin
                    #(PERIOD + offset);
                    PD = 1'b0;
                    fork
                        begin
                            #(skew);
                            CODE = next_code;
                        end
                        watch_release($sformatf("PD at %+0.1f ns, CODE %+0.0f ns", offset, skew),
                                      written_code, next_code, written_code, 6);
                    join
                end
            end
        end
        end_sequence;
    endtask

    task automatic test_sequence;
        begin_sequence($sformatf("test sequence from code 0 to %0d", TOP));
        start_test(wide(8'd119));
        #(SETTLE);
        expect_test("TEST raised", '0, 1'b0);
        run_test("test", 2, 2 + PER_CODE * (TOP + 1) + 8);
        low_phase;
        TEST = 1'b0;
        #(SETTLE);
        expect_normal("TEST lowered", wide(8'd119));
        end_sequence;
    endtask

    task automatic test_restarted_in_power_down;
        begin_sequence("test restarted while PD gates the clock");
        start_test(wide(8'd33));
        run_test("first test", 2, 2 + PER_CODE * (TOP + 1) + 2);
        low_phase;
        PD = 1'b1;
        #(SETTLE);
        expect_asleep("PD raised after DONE");
        cycles(4);
        low_phase;
        TEST = 1'b0;
        after_rise;
        expect_asleep("TEST low in power-down");
        cycles(2);
        low_phase;
        TEST = 1'b1;
        cycles(3);
        #3;
        expect_asleep("TEST high again in power-down");

        // PD falls mid-cycle, so the gate opens at the third edge and
        // the synchroniser fills on the third and fourth.
        low_phase;
        PD = 1'b0;
        #(SETTLE);
        expect_test("PD released", '0, 1'b0);
        run_test("restarted test", 4, 4 + PER_CODE * (TOP + 1) + 2);
        low_phase;
        TEST = 1'b0;
        end_sequence;
    endtask

    task automatic power_down_during_test;
        begin_sequence("PD raised in the middle of a test");
        start_test(wide(8'd5));
        run_test("test before PD", 2, 2 + 100);

        // long power-down, raised while CLK is high
        after_rise;
        PD = 1'b1;
        #0.5;
        expect_asleep($sformatf("PD raised at count %0d", 101 / PER_CODE));
        for (int index = 0; index < 6; index++) begin
            after_rise;
            expect_asleep($sformatf("PD high, cycle %0d", index));
        end
        low_phase;
        PD = 1'b0;
        #(SETTLE);
        expect_test("PD released", '0, 1'b0);
        run_test("test after PD", 4, 4 + PER_CODE * (TOP + 1) + 2);

        // pulse shorter than the PD synchroniser
        low_phase;
        TEST = 1'b0;
        low_phase;
        TEST = 1'b1;
        run_test("test before a short PD", 2, 2 + 40);
        low_phase;
        PD = 1'b1;
        #0.5;
        expect_asleep("short PD raised");
        #(PERIOD / 2);
        PD = 1'b0;
        #(SETTLE);
        expect_test("short PD released", '0, 1'b0);
        run_restart("test after a short PD", 12);
        low_phase;
        TEST = 1'b0;
        end_sequence;
    endtask

    task automatic reset_during_test;
        begin_sequence("RST_N during a test");
        start_test(wide(8'd240));
        run_test("test before reset", 2, 2 + 60);
        low_phase;
        RST_N = 1'b0;
        #(SETTLE);
        expect_test("RST_N low", '0, 1'b0);
        cycles(3);
        low_phase;
        RST_N = 1'b1;
        run_restart("test after reset", 12);
        low_phase;
        TEST = 1'b0;
        #(SETTLE);
        expect_normal("TEST lowered after reset", wide(8'd240));
        end_sequence;
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        codes_on_the_rising_edge;
        power_down_forces_zero;
        code_written_in_power_down;
        reset_in_power_down;
        release_near_edge;
        test_sequence;
        test_restarted_in_power_down;
        power_down_during_test;
        reset_during_test;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
