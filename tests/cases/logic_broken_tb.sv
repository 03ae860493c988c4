// ============================================================================
// logic_broken_tb.sv   Testbench that does not compile
// ============================================================================
`timescale 1ns/1ps

module logic_broken_tb;

    initial begin
        $display("failures = %0d", 0)
    end

endmodule
