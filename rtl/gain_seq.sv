// ============================================================================
// gain_seq.sv   Sequencer of the gain override
// ============================================================================
`timescale 1ns/1ps

// strong is a keyword from IEEE 1800-2009 on, so the file is read with the
// 1800-2005 keywords to keep the port's name.
`begin_keywords "1800-2005"

module gain_seq #(
    // Clocks from a state change to the decision on it: the strong branch's
    // settling and three time constants, two synchroniser flops and one to
    // latch. At 6, state 3 is set on the 19th edge counted from the one that
    // takes start, within the 20 clocks of the sequence.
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

    localparam logic [1:0] ADAPTIVE    = 2'd0;
    localparam logic [1:0] PREAMBLE    = 2'd1;
    localparam logic [1:0] FORCED_HIGH = 2'd2;
    localparam logic [1:0] FORCED_LOW  = 2'd3;
    localparam int         COUNT_BITS  = $clog2(DWELL);

    typedef enum logic [1:0] {
        WAITING,
        STEPPING,
        FROZEN
    } phase_t;

    logic                  reset_n;
    logic [1:0]            strong_sync;
    logic [1:0]            blocker_sync;
    logic                  strong_seen;
    logic                  blocker_seen;
    phase_t                phase;
    phase_t                phase_next;
    logic [1:0]            state;
    logic [1:0]            state_next;
    logic [COUNT_BITS-1:0] dwell_count;
    logic [COUNT_BITS-1:0] dwell_next;
    logic                  decision;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    reset_release reset_sync (
        .clk    (clk),
        .rst_n  (rst_n),
        .reset_n(reset_n)
    );

    // ------------------------------------------------------------------------
    // Comparator synchronisers
    // ------------------------------------------------------------------------
    // strong and blocker come from comparators with no relation to clk. Only
    // the second flop of each pair is used, and the SDC cuts the path into
    // the first.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            strong_sync  <= 2'b00;
            blocker_sync <= 2'b00;
        end else begin
            strong_sync  <= {strong_sync[0], strong};
            blocker_sync <= {blocker_sync[0], blocker};
        end
    end

    assign strong_seen  = strong_sync[1];
    assign blocker_seen = blocker_sync[1];

    // ------------------------------------------------------------------------
    // Preamble sequence
    // ------------------------------------------------------------------------
    assign decision = (dwell_count == COUNT_BITS'(DWELL - 1));

    always_comb begin
        phase_next = phase;
        state_next = state;
        dwell_next = '0;

        // Leaving mode 1 abandons the sequence, and a return to mode 1 waits
        // for start with ovr low.
        if (mode != PREAMBLE) begin
            phase_next = WAITING;
            state_next = 2'd0;

        // start wins over stop in the same cycle, as stop then start would
        end else if (start) begin
            phase_next = STEPPING;
            state_next = 2'd0;

        end else if (stop) begin
            phase_next = WAITING;
            state_next = 2'd0;

        end else begin
            case (phase)
                // blocker is not acted on while stepping, because strong is
                // then high as well and the sequence already steps down. A
                // blocker still present at the freeze hands back one clock
                // later.
                STEPPING: begin
                    dwell_next = dwell_count + 1'b1;
                    if (decision) begin
                        dwell_next = '0;
                        if (!strong_seen) begin
                            phase_next = FROZEN;
                        end else begin
                            // state 3 freezes with no decision of its own
                            state_next = state + 2'd1;
                            if (state == 2'd2) phase_next = FROZEN;
                        end
                    end
                end

                // blocker hands the gain to the adaptive loop until the next
                // start, stop or mode change
                FROZEN: begin
                    if (blocker_seen) begin
                        phase_next = WAITING;
                        state_next = 2'd0;
                    end
                end

                // waiting, or the unused code
                default: begin
                    phase_next = WAITING;
                    state_next = 2'd0;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= WAITING;
            state       <= 2'd0;
            dwell_count <= '0;
        end else begin
            phase       <= phase_next;
            state       <= state_next;
            dwell_count <= dwell_next;
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // Both outputs come straight from flops, because they switch the driver's
    // analog levels and a decode glitch would move the gain.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ovr        <= 1'b0;
            gain_state <= 2'd0;
        end else begin
            case (mode)
                FORCED_HIGH: begin
                    ovr        <= 1'b1;
                    gain_state <= 2'd0;
                end
                FORCED_LOW: begin
                    ovr        <= 1'b1;
                    gain_state <= 2'd3;
                end
                PREAMBLE: begin
                    ovr        <= (phase_next != WAITING);
                    gain_state <= state_next;
                end
                ADAPTIVE: begin
                    ovr        <= 1'b0;
                    gain_state <= 2'd0;
                end
            endcase
        end
    end

endmodule

`end_keywords
