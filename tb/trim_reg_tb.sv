// ============================================================================
// trim_reg_tb.sv   Trim register against its behavioural model
// ============================================================================
`timescale 1ns/1ps

module trim_reg_tb;

    localparam int         PERIOD        = 100;
    localparam int         RANDOM_CYCLES = 4000;
    localparam logic [4:0] RESET_CODE    = 5'd11;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       sdi   = 1'b0;
    logic       load  = 1'b0;
    logic       sdo;
    logic [4:0] trim;
    logic       model_sdo;
    logic [4:0] model_trim;

    int failures = 0;
    int seed     = 2441;

    trim_reg dut (
        .clk  (clk),
        .rst_n(rst_n),
        .sdi  (sdi),
        .load (load),
        .sdo  (sdo),
        .trim (trim)
    );

    trim_reg_model model (
        .clk  (clk),
        .rst_n(rst_n),
        .sdi  (sdi),
        .load (load),
        .sdo  (model_sdo),
        .trim (model_trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic compare(input string step);
        if (sdo !== model_sdo || trim !== model_trim) begin
            failures++;
            $display("mismatch (%s) at %0t: sdo %b trim %b, model sdo %b trim %b",
                     step, $time, sdo, trim, model_sdo, model_trim);
        end
    endtask

    task automatic expect_code(input string step, input logic [4:0] seen, input logic [4:0] wanted);
        if (seen !== wanted) begin
            failures++;
            $display("mismatch (%s) at %0t: %b, expected %b", step, $time, seen, wanted);
        end
    endtask

    // every cycle, halfway between rising edges, where the inputs change
    always @(negedge clk) compare("cycle");

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    // Each starts and ends on a falling edge, where the tester changes its
    // inputs. The chain shifts on every edge while load is low, so load is
    // left high between codes. sdo is read before each of the five shifting
    // edges, which gives the chain's earlier contents MSB first.
    task automatic shift(input logic [4:0] code, output logic [4:0] readback);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            readback[bit_index] = sdo;
            sdi  = code[bit_index];
            load = 1'b0;
            @(negedge clk);
        end
    endtask

    task automatic write(input logic [4:0] code, input logic [4:0] previous);
        logic [4:0] readback;
        shift(code, readback);
        expect_code("readback", readback, previous);
        load = 1'b1;
        @(negedge clk);
        expect_code("load", trim, code);
    endtask

    // rst_n falls a quarter period after a rising edge and rises a quarter
    // before one, clear of the edges, so the model and the register see the
    // same edges
    task automatic reset_pulse(input int cycles);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 compare("reset asserted");
        expect_code("reset asserted", trim, RESET_CODE);
        repeat (cycles) @(posedge clk);
        #(3 * PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        logic [4:0] previous;

        // reset before the first clock edge
        #10 rst_n = 1'b0;
        #1 compare("reset at power-up");
        #(2 * PERIOD) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        expect_code("after reset", trim, RESET_CODE);

        // every code, each read back while the next is shifted in
        previous = RESET_CODE;
        for (int code = 0; code < 32; code++) begin
            write(5'(code), previous);
            previous = 5'(code);
        end
        write(5'd20, previous);

        // load held high: the chain holds and trim keeps its code
        sdi = 1'b1;
        repeat (4) @(negedge clk);
        expect_code("load held", trim, 5'd20);
        write(5'd9, 5'd20);

        // reset in the middle of a shift
        sdi  = 1'b1;
        load = 1'b0;
        repeat (3) @(negedge clk);
        reset_pulse(1);
        expect_code("reset in a shift", trim, RESET_CODE);
        write(5'd30, RESET_CODE);

        // random inputs with an occasional reset
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(negedge clk);
            sdi  = $random(seed) & 1;
            load = ($random(seed) & 7) == 0;
            if (($random(seed) & 255) == 0) reset_pulse(1 + ($random(seed) & 3));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
