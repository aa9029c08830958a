// ----------------------------------------------------------------------------
// cal_fsm.sv   successive-approximation tail code search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    // The core starts up at the upper range's code 8, the strongest tail
    // current that keeps the pair's peak VCE under 1.5 V at fast_cold. The
    // search then steps down to its first trial.

    localparam logic [5:0] START_CODE = 6'b101000;
    localparam logic [5:0] FIRST_CODE = 6'b100000;

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SEARCH = 2'd1,
        HOLD   = 2'd2
    } state_t;

    logic       en_meta;
    logic       en_sync;
    state_t     state;
    logic [5:0] trial;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    // en arrives with no phase relation to clk. Two stages keep a metastable
    // sample out of the state register, and with the edge that leaves idle
    // they put the first decision at least 12 ns after en.
    // Release of rst_n needs no synchroniser: while en_sync is low, no flop
    // but en_meta can change on the first edge after release.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // cmp is sampled without a synchroniser because a decision has one clock.
    // Only the flop of the trial bit depends on it, so a comparator that is
    // still moving at the edge leaves one of the two codes next to the
    // threshold.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            trial <= FIRST_CODE;
            code  <= START_CODE;
            done  <= 1'b0;
        end else if (!en_sync) begin
            state <= IDLE;
            trial <= FIRST_CODE;
            code  <= START_CODE;
            done  <= 1'b0;
        end else begin
            case (state)

                // The first trial replaces the start code here, one clock
                // before the first decision. That clock lets the detector
                // follow the step down, the largest of the search.
                IDLE: begin
                    state <= SEARCH;
                    code  <= FIRST_CODE;
                end

                // one decision a clock, bit 5 first
                SEARCH: begin
                    code  <= (cmp ? code & ~trial : code) | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        state <= HOLD;
                        done  <= 1'b1;
                    end
                end

                // result held until en falls
                default: begin
                    state <= HOLD;
                end

            endcase
        end
    end

endmodule
