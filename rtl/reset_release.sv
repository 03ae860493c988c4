// ============================================================================
// reset_release.sv   Asynchronous reset with a synchronised release
// ============================================================================
`timescale 1ns/1ps

module reset_release (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n
);

    logic [1:0] release_sync;

    // rst_n clears every flop at once, but its release is taken through two
    // flops, so a release close to a clk edge cannot leave some flops of the
    // block in reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign reset_n = release_sync[1];

endmodule
