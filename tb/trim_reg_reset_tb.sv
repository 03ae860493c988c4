// ============================================================================
// trim_reg_reset_tb.sv   Unknown outputs of the trim register after reset
// ============================================================================
`timescale 1ns/1ps

module trim_reg_reset_tb;

    localparam int PERIOD = 100;

    // every input starts unknown, as at power-up
    logic       clk;
    logic       rst_n;
    logic       sdi;
    logic       load;
    logic       sdo;
    logic [4:0] trim;

    int unknown_outputs = 0;

    trim_reg dut (
        .clk  (clk),
        .rst_n(rst_n),
        .sdi  (sdi),
        .load (load),
        .sdo  (sdo),
        .trim (trim)
    );

    task automatic count_unknown(input string step);
        logic [5:0] outputs;
        outputs = {sdo, trim};
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown (%s) at %0t: sdo %b trim %b", step, $time, sdo, trim);
            end
        end
    endtask

    task automatic cycle(input int count);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    initial begin
        // reset with the clock stopped
        #10 rst_n = 1'b0;
        #10 count_unknown("reset, clock unknown");
        clk = 1'b0;
        #10 count_unknown("reset, clock low");

        // reset held through clock edges, sdi and load still unknown
        cycle(3);
        count_unknown("reset, clock running");

        // release, then the two edges that the synchroniser takes
        sdi  = 1'b0;
        load = 1'b0;
        #20 rst_n = 1'b1;
        cycle(1);
        count_unknown("first edge after release");
        cycle(1);
        count_unknown("second edge after release");

        // the reset code loaded, then shifted out
        load = 1'b1;
        cycle(1);
        count_unknown("load after reset");
        load = 1'b0;
        cycle(5);
        count_unknown("shift after reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
