// ============================================================================
// logic_silent_tb.sv   Testbench that ends without its summary line
// ============================================================================
`timescale 1ns/1ps

module logic_silent_tb;

    initial begin
        #10 $display("mismatch (cycle) at %0t", $time);
        $finish;
    end

endmodule
