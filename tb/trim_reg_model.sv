// ============================================================================
// trim_reg_model.sv   Behavioural model of the trim register
// ============================================================================
`timescale 1ns/1ps

module trim_reg_model #(
    parameter int RESET_CODE = 11
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [4:0] trim
);

    int chain_code;
    int trim_code;
    int edges_since_release;

    // The register ignores the first two clock edges after rst_n rises.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain_code          = RESET_CODE;
            trim_code           = RESET_CODE;
            edges_since_release = 0;
        end else if (edges_since_release < 2) begin
            edges_since_release++;
        end else if (load) begin
            trim_code = chain_code;
        end else begin
            chain_code = (2 * chain_code + sdi) % 32;
        end
    end

    assign sdo  = (chain_code >= 16);
    assign trim = 5'(trim_code);

endmodule
