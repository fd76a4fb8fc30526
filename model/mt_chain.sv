// Real-number model of the mirrortrim receive chain, with the transistors' polarity.
// A burst raises bb_n - bb_p by the detector's k2 P / (1 + P / Psat), which
// falls back more slowly than it rises and at most at the feed's slew. The
// junction pair's offset and the ratio trim add there as VT ln of a ratio, so
// both scale with absolute temperature, and tie takes all of it off stage 1's
// input. Two tanh limiters with their poles carry it to the slicer, and the trim
// DAC and the amplifier's offset add flat at stage 1's output (trim_p - trim_n),
// as does the chain's own offset. The slicer's gain
// stages act as integrators: it decides once its overdrive, integrated twice from
// the crossing, reaches a fixed level, and data follows after a fixed delay, so
// the decision time goes as one over the root of the overdrive.

`timescale 1ns / 1ps

module mt_chain (
    input  logic       carrier,
    input  real        pin_dbm,
    input  real        amp_offset_mv,
    input  real        junction_offset_ln,
    input  logic       tie,
    input  logic [5:0] code,
    input  logic       round,
    input  logic [5:0] ratio,
    input  logic       ratio_round,
    output real        vin_mv,
    output logic       data
);

    `include "mt_chain_params.svh"

    // Time step of the model
    localparam real STEP_PS = 5.0;
    localparam real STEP_NS = STEP_PS / 1000.0;
    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN_MV_PER_K = 0.0861733;
    localparam real THERMAL_MV = BOLTZMANN_MV_PER_K * (TEMPERATURE_C + 273.15);

    // One-pole step factors, exact for an input held over a step
    localparam real RISE_FACTOR = 1.0 - $exp(-STEP_PS / DETECTOR_RISE_PS);
    localparam real FALL_FACTOR = 1.0 - $exp(-STEP_PS / DETECTOR_FALL_PS);
    localparam real STAGE1_FACTOR = 1.0 - $exp(-2.0 * PI * STAGE1_POLE_MHZ * STEP_PS * 1.0e-6);
    localparam real STAGE2_FACTOR = 1.0 - $exp(-2.0 * PI * STAGE2_POLE_MHZ * STEP_PS * 1.0e-6);
    localparam int DELAY_STEPS = int'(SLICER_DELAY_PS / STEP_PS + 0.5);
    localparam int HISTORY = 1024;

    real envelope_mv = 0.0;
    real stage1_mv = 0.0;
    real stage2_mv = 0.0;
    real ramp_mv_ps = 0.0;
    real integral_mv_ps2 = 0.0;
    logic decided = 1'b0;
    logic history [HISTORY];
    int position = 0;

    // Detector: k2 P / (1 + P / Psat), P in mW at the input
    function automatic real detector_mv(logic on, real power_dbm);
        real power_mw;
        power_mw = (on === 1'b1) ? $pow(10.0, power_dbm / 10.0) : 0.0;
        return DETECTOR_K2_MV_PER_MW * power_mw / (1.0 + power_mw / DETECTOR_PSAT_MW);
    endfunction

    // Fall in one step, at most the slew
    function automatic real fall_mv(real step_mv, real slew_mv);
        return step_mv < slew_mv ? step_mv : slew_mv;
    endfunction

    // Limiting stage: small-signal gain, output limit
    function automatic real limiter_mv(real input_mv, real gain, real limit_mv);
        return limit_mv * $tanh(gain * input_mv / limit_mv);
    endfunction

    // Trim DAC at stage 1's output: the array steers 2 code - 63 units, and the
    // rounding unit adds one on its own side
    function automatic real dac_mv(logic [5:0] setting, logic rounding);
        return DAC_STEP_MV * (real'(int'(setting)) - 31.5) + (rounding === 1'b1 ? DAC_ROUND_MV : 0.0);
    endfunction

    // Junction pair and ratio trim at the detector's output: the replica runs at
    // base + code units against the pumped feed's base + neutral, and the ratio's
    // rounding unit takes half a unit off the replica
    function automatic real junction_mv(real offset_ln, logic [5:0] setting, logic rounding);
        real units;
        units = RATIO_BASE_UNITS + real'(int'(setting)) - (rounding === 1'b1 ? 0.5 : 0.0);
        return THERMAL_MV * (offset_ln + RATIO_GAIN * $ln(units / (RATIO_BASE_UNITS + RATIO_NEUTRAL_CODE)));
    endfunction

    initial begin
        foreach (history[index]) history[index] = 1'b0;
        vin_mv = 0.0;
        data = 1'b0;
    end

    initial forever begin
        real target_mv, overdrive_mv;
        #(STEP_NS);

        // Envelope, slower to fall than to rise, and slewing when it falls far
        target_mv = detector_mv(carrier, pin_dbm);
        if (target_mv > envelope_mv)
            envelope_mv += (target_mv - envelope_mv) * RISE_FACTOR;
        else
            envelope_mv -= fall_mv((envelope_mv - target_mv) * FALL_FACTOR, DETECTOR_SLEW_MV_PS * STEP_PS);

        // Stage 1 from the junctions unless tied, then the DAC and offsets on its loads, then its pole
        target_mv = tie === 1'b1 ? 0.0 : envelope_mv + junction_mv(junction_offset_ln, ratio, ratio_round);
        target_mv = limiter_mv(target_mv, STAGE1_GAIN, STAGE1_LIMIT_MV) + CHAIN_OFFSET_MV + amp_offset_mv
                    + dac_mv(code, round);
        stage1_mv += (target_mv - stage1_mv) * STAGE1_FACTOR;

        // Stage 2 and its pole
        target_mv = limiter_mv(stage1_mv, STAGE2_GAIN, STAGE2_LIMIT_MV);
        stage2_mv += (target_mv - stage2_mv) * STAGE2_FACTOR;
        vin_mv = stage2_mv;

        // Slicer: overdrive against the held decision, integrated twice
        overdrive_mv = vin_mv - SLICER_TRIP_MV;
        if ((overdrive_mv > 0.0) != decided) begin
            ramp_mv_ps += (overdrive_mv > 0.0 ? overdrive_mv : -overdrive_mv) * STEP_PS;
            integral_mv_ps2 += ramp_mv_ps * STEP_PS;
            if (integral_mv_ps2 >= SLICER_DOUBLE_INTEGRAL_MV_PS2) begin
                decided = ~decided;
                ramp_mv_ps = 0.0;
                integral_mv_ps2 = 0.0;
            end
        end else begin
            ramp_mv_ps = 0.0;
            integral_mv_ps2 = 0.0;
        end

        // Fixed delay to data
        history[position] = decided;
        data = history[(position + HISTORY - DELAY_STEPS) % HISTORY];
        position = (position + 1) % HISTORY;
    end

endmodule
