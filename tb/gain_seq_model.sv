// ============================================================================
// gain_seq_model.sv   Behavioural model of the gain override sequencer
// ============================================================================
`timescale 1ns/1ps

// strong is a keyword from IEEE 1800-2009 on
`begin_keywords "1800-2005"

module gain_seq_model #(
    parameter int DWELL = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       start,
    input  logic       stop,
    input  logic       strong,
    input  logic       blocker,
    output logic [1:0] gain_state,
    output logic       ovr
);

    // level is the sequence's gain state, or -1 with no sequence. shown is
    // what the outputs give, -1 while the adaptive loop has the gain.
    int level;
    int shown;
    int clocks_in_state;
    bit deciding;
    int edges_since_release;
    bit strong_early, strong_late, strong_now;
    bit blocker_early, blocker_late, blocker_now;

    // The sequencer ignores the first two clock edges after rst_n rises, and
    // it sees the comparators two edges late.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level               = -1;
            shown               = -1;
            clocks_in_state     = 0;
            deciding            = 0;
            edges_since_release = 0;
            strong_early        = 0;
            strong_late         = 0;
            blocker_early       = 0;
            blocker_late        = 0;
        end else if (edges_since_release < 2) begin
            edges_since_release++;
        end else begin
            strong_now    = strong_late;
            blocker_now   = blocker_late;
            strong_late   = strong_early;
            blocker_late  = blocker_early;
            strong_early  = strong;
            blocker_early = blocker;

            if (mode != 1) begin
                level    = -1;
                deciding = 0;
            end else if (start) begin
                level           = 0;
                deciding        = 1;
                clocks_in_state = 0;
            end else if (stop) begin
                level    = -1;
                deciding = 0;
            end else if (deciding) begin
                clocks_in_state++;
                if (clocks_in_state == DWELL) begin
                    clocks_in_state = 0;
                    if (strong_now) level++;
                    if (!strong_now || level == 3) deciding = 0;
                end
            end else if (blocker_now) begin
                level = -1;
            end

            case (mode)
                2'd0: shown = -1;
                2'd1: shown = level;
                2'd2: shown = 0;
                2'd3: shown = 3;
            endcase
        end
    end

    assign ovr        = (shown >= 0);
    assign gain_state = (shown >= 0) ? 2'(shown) : 2'd0;

endmodule

`end_keywords
