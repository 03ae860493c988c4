// ============================================================================
// gain_seq_reset_tb.sv   Unknown outputs of the gain sequencer after reset
// ============================================================================
`timescale 1ns/1ps

// strong is a keyword from IEEE 1800-2009 on
`begin_keywords "1800-2005"

module gain_seq_reset_tb;

    localparam real PERIOD = 62.5;

    // every input starts unknown, as at power-up
    logic       clk;
    logic       rst_n;
    logic [1:0] mode;
    logic       start;
    logic       stop;
    logic       strong;
    logic       blocker;
    logic [1:0] gain_state;
    logic       ovr;

    int unknown_outputs = 0;
    int seed            = 1800;

    gain_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .mode      (mode),
        .start     (start),
        .stop      (stop),
        .strong    (strong),
        .blocker   (blocker),
        .gain_state(gain_state),
        .ovr       (ovr)
    );

    task automatic count_unknown(input string step);
        logic [2:0] outputs;
        outputs = {ovr, gain_state};
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown (%s) at %0t: ovr %b gain_state %b", step, $time, ovr, gain_state);
            end
        end
    endtask

    task automatic cycle(input int count);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    task automatic randomise;
        mode    = 2'($random(seed));
        start   = $random(seed);
        stop    = $random(seed);
        strong  = $random(seed);
        blocker = $random(seed);
    endtask

    initial begin
        // reset with the clock stopped
        #10 rst_n = 1'b0;
        #10 count_unknown("reset, clock unknown");
        clk = 1'b0;
        #10 count_unknown("reset, clock low");

        // reset held through clock edges, every input still unknown
        cycle(3);
        count_unknown("reset, clock running");

        // reset held through clock edges with random inputs
        for (int edge_index = 0; edge_index < 8; edge_index++) begin
            randomise;
            cycle(1);
            count_unknown("reset, random inputs");
        end

        // release with the comparators still unknown, then the two edges
        // that the synchroniser takes
        mode    = 2'd0;
        start   = 1'b0;
        stop    = 1'b0;
        strong  = 1'bx;
        blocker = 1'bx;
        #20 rst_n = 1'b1;
        cycle(1);
        count_unknown("first edge after release");
        cycle(1);
        count_unknown("second edge after release");

        // comparators unknown in the modes that do not read them
        cycle(4);
        count_unknown("adaptive, comparators unknown");
        mode = 2'd2;
        cycle(2);
        count_unknown("forced high, comparators unknown");
        mode = 2'd3;
        cycle(2);
        count_unknown("forced low, comparators unknown");
        mode = 2'd1;
        cycle(2);
        count_unknown("mode 1 before start, comparators unknown");

        // random inputs after reset, once the comparators are known
        strong  = 1'b0;
        blocker = 1'b0;
        cycle(2);
        for (int edge_index = 0; edge_index < 200; edge_index++) begin
            randomise;
            cycle(1);
            count_unknown("random inputs after reset");
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

`end_keywords
