// Power-up offset calibration for the mirrortrim receive chain.
// After reset release and a settled bias, we hold the LNA muted, run a 6-bit
// successive-approximation search on the slicer's polarity with the trim DAC,
// then drop the rounding unit, add the threshold step and release mute.
// Each bit gets four clock cycles, and the slicer is sampled two cycles after
// every code change.

`timescale 1ns / 1ps

module mt_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       slicer,
    input  logic [1:0] level,
    output logic       mute,
    output logic       done,
    output logic [5:0] code,
    output logic       round
);

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam int SETTLE_CYCLES = 4;
    localparam int BIT_CYCLES = 4;

    typedef enum logic [1:0] {
        WAIT_BIAS,
        SETTLE,
        SEARCH,
        HOLD
    } state_t;

    // Reset synchroniser: asserts at once, releases on the second edge
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // bias_ok and slicer synchronisers
    logic [1:0] bias_sync;
    logic [1:0] slicer_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_sync   <= 2'b00;
            slicer_sync <= 2'b00;
        end else begin
            bias_sync   <= {bias_sync[0], bias_ok};
            slicer_sync <= {slicer_sync[0], slicer};
        end
    end

    // Sequencer
    state_t     state;
    logic [1:0] cycle;
    logic [5:0] trial_bit;
    logic [5:0] search_code;
    logic [2:0] threshold;
    logic [6:0] lowered;
    logic [5:0] kept;

    assign threshold = {level, 1'b0};
    assign lowered   = {1'b0, search_code} - {4'b0, threshold};

    // A high slicer means the trial code overshoots, so its bit is cleared.
    assign kept = slicer_sync[1] ? (search_code & ~trial_bit) : search_code;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= WAIT_BIAS;
            cycle       <= '0;
            trial_bit   <= MID_CODE;
            search_code <= MID_CODE;
            code        <= MID_CODE;
            round       <= 1'b1;
            mute        <= 1'b1;
            done        <= 1'b0;
        end else begin
            case (state)
                WAIT_BIAS: begin
                    cycle <= '0;
                    if (bias_sync[1]) state <= SETTLE;
                end

                SETTLE: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == 2'(SETTLE_CYCLES - 1)) begin
                        cycle <= '0;
                        state <= SEARCH;
                    end
                end

                SEARCH: begin
                    cycle <= cycle + 1'b1;
                    if (cycle == 2'(BIT_CYCLES - 1)) begin
                        cycle <= '0;
                        if (trial_bit[0]) begin
                            search_code <= kept;
                            state       <= HOLD;
                        end else begin
                            search_code <= kept | (trial_bit >> 1);
                            code        <= kept | (trial_bit >> 1);
                            trial_bit   <= trial_bit >> 1;
                        end
                    end
                end

                HOLD: begin
                    // Threshold step toward data = 0, held at code 0
                    if (!done) begin
                        code  <= lowered[6] ? 6'd0 : lowered[5:0];
                        round <= 1'b0;
                        done  <= 1'b1;
                        mute  <= 1'b0;
                    end
                end

                default: state <= WAIT_BIAS;
            endcase
        end
    end

endmodule
