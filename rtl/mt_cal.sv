// Power-up offset calibration for the mirrortrim receive chain.
// With the LNA muted and stage 1's inputs tied to the replica, we search the trim
// DAC's code on the slicer's polarity, which cancels the amplifier's own offset.
// Then the rounding unit drops, the inputs are released, and a second search sets
// the ratio of the junctions' bias currents against the junction pair's offset.
// Last, the threshold step is added to the DAC code, done rises and mute falls.

`timescale 1ns / 1ps

module mt_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       slicer,
    input  logic [1:0] level,
    output logic       mute,
    output logic       done,
    output logic       tie,
    output logic [5:0] code,
    output logic       round,
    output logic [5:0] ratio,
    output logic       ratio_round
);

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam int SETTLE_CYCLES = 2;
    localparam int TIE_SETTLE_CYCLES = 4;

    // A higher ratio code raises in_p - in_n, so a high slicer means the trial ratio is too high
    localparam logic RATIO_TOO_HIGH = 1'b1;

    typedef enum logic [2:0] {
        WAIT_BIAS,
        SETTLE,
        AMP_SEARCH,
        TIE_SETTLE,
        RATIO_SEARCH,
        APPLY,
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

    // bias_ok synchroniser, and the slicer's first flop
    logic [1:0] bias_sync;
    logic       slicer_sample;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bias_sync     <= 2'b00;
            slicer_sample <= 1'b0;
        end else begin
            bias_sync     <= {bias_sync[0], bias_ok};
            slicer_sample <= slicer;
        end
    end

    // Trial decisions
    state_t     state;
    logic [1:0] count;
    logic       deciding;
    logic [5:0] trial_bit;
    logic [5:0] code_kept;
    logic [5:0] ratio_kept;
    logic [2:0] threshold;
    logic [6:0] lowered;

    // A high slicer means the trial code overshoots, so its bit is cleared.
    assign code_kept  = slicer_sample ? (code & ~trial_bit) : code;
    assign ratio_kept = (slicer_sample == RATIO_TOO_HIGH) ? (ratio & ~trial_bit) : ratio;

    assign threshold = {level, 1'b0};
    assign lowered   = {1'b0, code} - {4'b0, threshold};

    // Sequencer. The first flop samples the slicer one cycle after each trial
    // change, and the code or ratio register that takes the decision a cycle
    // later is the synchroniser's second flop, so a bit takes two cycles.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= WAIT_BIAS;
            count       <= '0;
            deciding    <= 1'b0;
            trial_bit   <= MID_CODE;
            code        <= MID_CODE;
            round       <= 1'b1;
            ratio       <= MID_CODE;
            ratio_round <= 1'b1;
            tie         <= 1'b1;
            mute        <= 1'b1;
            done        <= 1'b0;
        end else begin
            case (state)
                WAIT_BIAS: begin
                    count <= '0;
                    if (bias_sync[1]) state <= SETTLE;
                end

                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == 2'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= AMP_SEARCH;
                    end
                end

                AMP_SEARCH: begin
                    deciding <= ~deciding;
                    if (deciding) begin
                        if (trial_bit[0]) begin
                            code      <= code_kept;
                            round     <= 1'b0;
                            tie       <= 1'b0;
                            trial_bit <= MID_CODE;
                            state     <= TIE_SETTLE;
                        end else begin
                            code      <= code_kept | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end
                    end
                end

                TIE_SETTLE: begin
                    count <= count + 1'b1;
                    if (count == 2'(TIE_SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= RATIO_SEARCH;
                    end
                end

                RATIO_SEARCH: begin
                    deciding <= ~deciding;
                    if (deciding) begin
                        if (trial_bit[0]) begin
                            ratio <= ratio_kept;
                            state <= APPLY;
                        end else begin
                            ratio     <= ratio_kept | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                        end
                    end
                end

                // Threshold step toward data = 0, held at code 0
                APPLY: begin
                    code        <= lowered[6] ? 6'd0 : lowered[5:0];
                    ratio_round <= 1'b0;
                    done        <= 1'b1;
                    mute        <= 1'b0;
                    state       <= HOLD;
                end

                HOLD: ;

                default: state <= WAIT_BIAS;
            endcase
        end
    end

endmodule
