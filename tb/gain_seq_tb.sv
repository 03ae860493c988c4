// ============================================================================
// gain_seq_tb.sv   Gain override sequencer against its behavioural model
// ============================================================================
`timescale 1ns/1ps

// strong is a keyword from IEEE 1800-2009 on
`begin_keywords "1800-2005"

module gain_seq_tb;

    localparam real PERIOD        = 62.5;
    localparam int  DWELL         = 6;
    localparam int  SEQUENCE_MAX  = 20;
    localparam int  RANDOM_CYCLES = 40000;

    // conditions that a mode change starts from
    localparam int ADAPTIVE    = 0;
    localparam int WAITING     = 1;
    localparam int STEPPING    = 2;
    localparam int FROZEN      = 3;
    localparam int HANDED_BACK = 4;
    localparam int FORCED_HIGH = 5;
    localparam int FORCED_LOW  = 6;
    localparam int CONDITIONS  = 7;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic [1:0] mode    = 2'd0;
    logic       start   = 1'b0;
    logic       stop    = 1'b0;
    logic       strong  = 1'b0;
    logic       blocker = 1'b0;
    logic [1:0] gain_state;
    logic       ovr;
    logic [1:0] model_gain_state;
    logic       model_ovr;

    int failures = 0;
    int cycles   = 0;
    int seed     = 2440;
    int at_state[4];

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

    gain_seq_model #(.DWELL(DWELL)) model (
        .clk       (clk),
        .rst_n     (rst_n),
        .mode      (mode),
        .start     (start),
        .stop      (stop),
        .strong    (strong),
        .blocker   (blocker),
        .gain_state(model_gain_state),
        .ovr       (model_ovr)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic compare(input string step);
        if (gain_state !== model_gain_state || ovr !== model_ovr) begin
            failures++;
            if (failures <= 10)
                $display("mismatch (%s) at %0t: mode %0d ovr %b gain_state %0d, model ovr %b gain_state %0d",
                         step, $time, mode, ovr, gain_state, model_ovr, model_gain_state);
        end
    endtask

    task automatic expect_outputs(input string step, input logic wanted_ovr, input logic [1:0] wanted_state);
        if (ovr !== wanted_ovr || gain_state !== wanted_state) begin
            failures++;
            if (failures <= 10)
                $display("mismatch (%s) at %0t: ovr %b gain_state %0d, expected ovr %b gain_state %0d",
                         step, $time, ovr, gain_state, wanted_ovr, wanted_state);
        end
    endtask

    // every cycle, halfway between rising edges, where the baseband changes
    // its inputs
    always @(negedge clk) begin
        cycles++;
        compare("cycle");
        if (mode == 2'd1 && model_ovr === 1'b1) at_state[model_gain_state]++;
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    // Each starts and ends on a falling edge.
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic pulse_stop;
        stop = 1'b1;
        @(negedge clk);
        stop = 1'b0;
    endtask

    // rst_n falls a quarter period after a rising edge and rises a quarter
    // before one, clear of the edges
    task automatic reset_pulse(input int count);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 compare("reset asserted");
        expect_outputs("reset asserted", 1'b0, 2'd0);
        repeat (count) @(posedge clk);
        #(3 * PERIOD / 4) rst_n = 1'b1;
        @(negedge clk);
        expect_outputs("first edge after release", 1'b0, 2'd0);
        @(negedge clk);
        expect_outputs("second edge after release", 1'b0, 2'd0);
    endtask

    // A sequence from start, with strong high for the given number of
    // decisions and low after them. strong reaches a decision two clocks
    // late, so it is lowered just after the last step. The task ends frozen,
    // with strong and blocker low.
    task automatic sequence_to(input int state);
        mode    = 2'd1;
        blocker = 1'b0;
        strong  = (state > 0);
        wait_cycles(3);
        pulse_start;
        expect_outputs("start", 1'b1, 2'd0);
        for (int decision = 1; decision <= state; decision++) begin
            wait_cycles(DWELL);
            expect_outputs("step", 1'b1, 2'(decision));
        end
        strong = 1'b0;
        if (state < 3) wait_cycles(DWELL);
        expect_outputs("freeze", 1'b1, 2'(state));
    endtask

    // leaves the sequencer in one condition, inputs at rest, on a falling edge
    task automatic prepare(input int condition);
        stop    = 1'b0;
        start   = 1'b0;
        strong  = 1'b0;
        blocker = 1'b0;
        case (condition)
            ADAPTIVE: begin
                mode = 2'd0;
                wait_cycles(2);
                expect_outputs("adaptive", 1'b0, 2'd0);
            end
            WAITING: begin
                mode = 2'd0;
                wait_cycles(1);
                mode = 2'd1;
                wait_cycles(2);
                expect_outputs("waiting", 1'b0, 2'd0);
            end
            STEPPING: begin
                mode   = 2'd1;
                strong = 1'b1;
                wait_cycles(3);
                pulse_start;
                wait_cycles(DWELL + 2);
                expect_outputs("stepping", 1'b1, 2'd1);
            end
            FROZEN: begin
                sequence_to(2);
            end
            HANDED_BACK: begin
                sequence_to(1);
                blocker = 1'b1;
                wait_cycles(3);
                expect_outputs("handed back", 1'b0, 2'd0);
                blocker = 1'b0;
            end
            FORCED_HIGH: begin
                mode = 2'd2;
                wait_cycles(1);
                expect_outputs("forced high", 1'b1, 2'd0);
            end
            FORCED_LOW: begin
                mode = 2'd3;
                wait_cycles(1);
                expect_outputs("forced low", 1'b1, 2'd3);
            end
        endcase
    endtask

    function automatic logic [1:0] mode_of(input int condition);
        case (condition)
            ADAPTIVE:    return 2'd0;
            FORCED_HIGH: return 2'd2;
            FORCED_LOW:  return 2'd3;
            default:     return 2'd1;
        endcase
    endfunction

    // outputs one clock after mode is set, before any start
    task automatic expect_mode(input string step, input logic [1:0] entered);
        case (entered)
            2'd0: expect_outputs(step, 1'b0, 2'd0);
            2'd1: expect_outputs(step, 1'b0, 2'd0);
            2'd2: expect_outputs(step, 1'b1, 2'd0);
            2'd3: expect_outputs(step, 1'b1, 2'd3);
        endcase
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        int edges;
        int sequence_clocks;

        // reset before the first clock edge
        #10 rst_n = 1'b0;
        #1 compare("reset at power-up");
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        expect_outputs("after reset", 1'b0, 2'd0);

        // mode 0 and mode 1 before start leave the gain to the loop
        strong  = 1'b1;
        blocker = 1'b1;
        wait_cycles(4);
        expect_outputs("mode 0", 1'b0, 2'd0);
        mode = 2'd1;
        wait_cycles(4);
        expect_outputs("mode 1 before start", 1'b0, 2'd0);

        // start and stop are ignored outside mode 1
        for (int forced = 0; forced < 4; forced++) begin
            if (forced == 1) continue;
            mode = 2'(forced);
            wait_cycles(1);
            pulse_start;
            wait_cycles(DWELL);
            expect_mode("start outside mode 1", 2'(forced));
            pulse_stop;
            expect_mode("stop outside mode 1", 2'(forced));
        end

        // start to state 3 with strong held high
        mode    = 2'd1;
        strong  = 1'b1;
        blocker = 1'b0;
        wait_cycles(3);
        pulse_start;
        edges = 1;
        while (gain_state !== 2'd3 && edges < 4 * SEQUENCE_MAX) begin
            @(negedge clk);
            edges++;
        end
        sequence_clocks = edges;
        $display("start to the state-3 freeze: %0d clocks", sequence_clocks);
        if (sequence_clocks > SEQUENCE_MAX) begin
            failures++;
            $display("mismatch (sequence length) at %0t: %0d clocks from start to state 3, limit %0d",
                     $time, sequence_clocks, SEQUENCE_MAX);
        end

        // state 3 freezes with strong still high
        wait_cycles(4 * DWELL);
        expect_outputs("state 3 frozen", 1'b1, 2'd3);
        pulse_stop;
        expect_outputs("stop after state 3", 1'b0, 2'd0);
        wait_cycles(2 * DWELL);
        expect_outputs("after stop", 1'b0, 2'd0);

        // a freeze in every state, each ended by stop
        for (int state = 0; state < 4; state++) begin
            sequence_to(state);
            strong = 1'b1;
            wait_cycles(3 * DWELL);
            expect_outputs("frozen with strong high", 1'b1, 2'(state));
            pulse_stop;
            expect_outputs("stop", 1'b0, 2'd0);
        end

        // start during a freeze restarts at state 0, and the next decision
        // comes a whole dwell later
        sequence_to(2);
        strong = 1'b1;
        pulse_start;
        expect_outputs("start during a freeze", 1'b1, 2'd0);
        wait_cycles(DWELL - 1);
        expect_outputs("dwell after restart", 1'b1, 2'd0);
        wait_cycles(1);
        expect_outputs("decision after restart", 1'b1, 2'd1);

        // start during a sequence restarts it
        wait_cycles(DWELL - 2);
        pulse_start;
        expect_outputs("start during a sequence", 1'b1, 2'd0);
        wait_cycles(DWELL - 1);
        expect_outputs("dwell after restart", 1'b1, 2'd0);
        wait_cycles(1);
        expect_outputs("decision after restart", 1'b1, 2'd1);

        // stop in the middle of a sequence
        wait_cycles(2);
        pulse_stop;
        expect_outputs("stop during a sequence", 1'b0, 2'd0);
        wait_cycles(3 * DWELL);
        expect_outputs("after stop", 1'b0, 2'd0);

        // start and stop together restart the sequence
        pulse_start;
        wait_cycles(2);
        start = 1'b1;
        stop  = 1'b1;
        @(negedge clk);
        start = 1'b0;
        stop  = 1'b0;
        expect_outputs("start with stop", 1'b1, 2'd0);
        pulse_stop;

        // blocker during a freeze hands the gain back until the next start
        sequence_to(1);
        blocker = 1'b1;
        wait_cycles(2);
        expect_outputs("blocker, synchronising", 1'b1, 2'd1);
        wait_cycles(1);
        expect_outputs("blocker during a freeze", 1'b0, 2'd0);
        blocker = 1'b0;
        strong  = 1'b1;
        wait_cycles(3 * DWELL);
        expect_outputs("handed back", 1'b0, 2'd0);
        pulse_start;
        expect_outputs("start after hand-back", 1'b1, 2'd0);
        pulse_stop;

        // blocker during a sequence acts at the freeze
        strong  = 1'b1;
        blocker = 1'b1;
        wait_cycles(3);
        pulse_start;
        wait_cycles(3 * DWELL - 1);
        expect_outputs("blocker during a sequence", 1'b1, 2'd2);
        wait_cycles(1);
        expect_outputs("blocker as state 3 freezes", 1'b1, 2'd3);
        wait_cycles(1);
        expect_outputs("blocker after the freeze", 1'b0, 2'd0);
        blocker = 1'b0;
        wait_cycles(2);
        pulse_start;
        wait_cycles(DWELL);
        strong  = 1'b0;
        blocker = 1'b1;
        wait_cycles(DWELL - 1);
        expect_outputs("blocker during a sequence", 1'b1, 2'd1);
        wait_cycles(1);
        expect_outputs("blocker as state 1 freezes", 1'b1, 2'd1);
        wait_cycles(1);
        expect_outputs("blocker after the freeze", 1'b0, 2'd0);
        blocker = 1'b0;

        // every mode change, from every condition
        for (int condition = 0; condition < CONDITIONS; condition++) begin
            for (int entered = 0; entered < 4; entered++) begin
                if (entered == mode_of(condition)) continue;
                prepare(condition);
                mode = 2'(entered);
                wait_cycles(1);
                expect_mode("mode change", 2'(entered));
                wait_cycles(3 * DWELL);
                expect_mode("after the mode change", 2'(entered));
            end
        end

        // a sequence left for another mode and back waits for start
        for (int entered = 0; entered < 4; entered++) begin
            if (entered == 1) continue;
            prepare(STEPPING);
            mode = 2'(entered);
            wait_cycles(2);
            mode = 2'd1;
            wait_cycles(3 * DWELL);
            expect_outputs("mode 1 again", 1'b0, 2'd0);
        end

        // reset in the middle of operation
        for (int condition = 0; condition < CONDITIONS; condition++) begin
            prepare(condition);
            if (condition == STEPPING) strong = 1'b1;
            reset_pulse(1 + condition % 3);
            wait_cycles(1);
            expect_mode("after a reset", mode);
            wait_cycles(3 * DWELL);
            expect_mode("after a reset", mode);
        end

        // random inputs with an occasional reset. The comparators change
        // anywhere in the half cycle before the rising edge, not only with
        // the baseband.
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(negedge clk);
            if (($random(seed) & 127) == 0) mode = ($random(seed) & 1) ? 2'd1 : 2'($random(seed));
            start = ($random(seed) & 63) == 0;
            stop  = ($random(seed) & 127) == 0;
            #(1 + ($unsigned($random(seed)) % 29));
            if (($random(seed) & 7) == 0)  strong  = ($random(seed) & 3) != 0;
            if (($random(seed) & 15) == 0) blocker = ($random(seed) & 7) == 0;
            if (($random(seed) & 1023) == 0) begin
                start = 1'b0;
                stop  = 1'b0;
                reset_pulse(1 + ($random(seed) & 3));
            end
        end

        $display("cycles %0d, mode 1 override cycles at states 0 to 3: %0d %0d %0d %0d",
                 cycles, at_state[0], at_state[1], at_state[2], at_state[3]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

`end_keywords
