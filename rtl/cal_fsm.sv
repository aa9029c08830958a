// ----------------------------------------------------------------------------
// cal_fsm.sv   successive-approximation tail code search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

    localparam logic [4:0] FIRST_CODE = 5'b10000;

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SEARCH = 2'd1,
        HOLD   = 2'd2
    } state_t;

    logic       en_meta;
    logic       en_sync;
    state_t     state;
    logic [4:0] trial;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    // en arrives with no phase relation to clk. Two stages keep a metastable
    // sample out of the state register, and with the edge that leaves idle
    // they give the detector at least 12 ns before the first decision.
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
            code  <= FIRST_CODE;
            done  <= 1'b0;
        end else if (!en_sync) begin
            state <= IDLE;
            trial <= FIRST_CODE;
            code  <= FIRST_CODE;
            done  <= 1'b0;
        end else begin
            case (state)

                // settling clock at the first code
                IDLE: begin
                    state <= SEARCH;
                end

                // one decision a clock, bit 4 first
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
