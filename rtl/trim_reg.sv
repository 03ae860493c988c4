// ============================================================================
// trim_reg.sv   Serial-load trim register of the first-stage mirror
// ============================================================================
`timescale 1ns/1ps

module trim_reg #(
    parameter logic [4:0] RESET_CODE = 5'd11
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [4:0] trim
);

    logic       reset_n;
    logic [4:0] chain;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    reset_release reset_sync (
        .clk    (clk),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    // ------------------------------------------------------------------------
    // Shift chain, MSB first
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)   chain <= RESET_CODE;
        else if (!load) chain <= {chain[3:0], sdi};
    end

    assign sdo = chain[4];

    // ------------------------------------------------------------------------
    // Trim outputs
    // ------------------------------------------------------------------------
    // The switch gates change only on the load edge, so the mirror never sees
    // a code that is still being shifted.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)  trim <= RESET_CODE;
        else if (load) trim <= chain;
    end

endmodule
