// Self-checking bench of mt_cal around the real-number chain model.

`timescale 1ns / 1ps

module mt_cal_bench;

    `include "mt_chain_params.svh"

    localparam real CLOCK_NS = 20.0;
    localparam real DONE_LIMIT_NS = 1000.0;
    localparam real BIAS_DELAY_NS = 40.0;
    localparam real LATE_BIAS_NS = 200.0;
    localparam real BIAS_HELD = -1.0;
    localparam real PROBE_SETTLE_NS = 12.0;
    localparam int  LATE_SLICER_NS = 15;
    localparam real RATE_MBPS = 622.0;
    localparam real PIN_DBM = -25.0;
    localparam logic [5:0] MID_CODE = 6'd32;

    // Calibration sequence, in clock cycles
    localparam int SYNC_CYCLES = 2;
    localparam int SETTLE_CYCLES = 2;
    localparam int BIT_CYCLES = 2;
    localparam int TIE_SETTLE_CYCLES = 4;
    localparam int BITS = 6;

    // From bias_ok (or the end of the reset synchroniser): the bias synchroniser
    // and the step out of the wait, settle, the first bit, and on to done
    localparam int FIRST_CHANGE_AFTER_BIAS_CYCLES = SYNC_CYCLES + 1 + SETTLE_CYCLES + BIT_CYCLES;
    localparam int DONE_AFTER_BIAS_CYCLES = SYNC_CYCLES + 1 + SETTLE_CYCLES + BITS * BIT_CYCLES
                                            + TIE_SETTLE_CYCLES + BITS * BIT_CYCLES + 1;

    localparam real THERMAL_MV = 0.0861733 * (TEMPERATURE_C + 273.15);

    // Slicer sources
    typedef enum int { FROM_CHAIN, STUCK_HIGH, STUCK_LOW, LATE } source_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic [1:0] level = 2'd0;
    logic       slicer;
    logic       mute;
    logic       done;
    logic       tie;
    logic [5:0] code;
    logic       round;
    logic [5:0] ratio;
    logic       ratio_round;

    mt_cal dut (
        .clk, .rst_n, .bias_ok, .slicer, .level,
        .mute, .done, .tie, .code, .round, .ratio, .ratio_round
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Chain under calibration; the carrier only passes while mute is low
    logic carrier_bit = 1'b0;
    logic carrier;
    real  amp_offset_mv = 0.0;
    real  junction_offset_ln = 0.0;
    real  vin_mv;
    logic data;

    assign carrier = carrier_bit && (mute === 1'b0);

    mt_chain chain (
        .carrier, .pin_dbm(PIN_DBM), .amp_offset_mv, .junction_offset_ln,
        .tie, .code, .round, .ratio, .ratio_round, .vin_mv, .data
    );

    // Reference chains: one tied and swept through every code, then two on the
    // junctions at the ideal code, swept through every ratio with and without
    // the ratio's rounding unit
    logic [5:0] probe_code = MID_CODE;
    logic [5:0] probe_ratio = MID_CODE;
    real  tied_vin_mv, ratio_vin_mv, rounded_vin_mv;
    logic tied_data, ratio_data, rounded_data;

    mt_chain tied_reference (
        .carrier(1'b0), .pin_dbm(PIN_DBM), .amp_offset_mv, .junction_offset_ln,
        .tie(1'b1), .code(probe_code), .round(1'b0), .ratio(MID_CODE), .ratio_round(1'b0),
        .vin_mv(tied_vin_mv), .data(tied_data)
    );

    mt_chain ratio_reference (
        .carrier(1'b0), .pin_dbm(PIN_DBM), .amp_offset_mv, .junction_offset_ln,
        .tie(1'b0), .code(probe_code), .round(1'b0), .ratio(probe_ratio), .ratio_round(1'b0),
        .vin_mv(ratio_vin_mv), .data(ratio_data)
    );

    mt_chain rounded_reference (
        .carrier(1'b0), .pin_dbm(PIN_DBM), .amp_offset_mv, .junction_offset_ln,
        .tie(1'b0), .code(probe_code), .round(1'b0), .ratio(probe_ratio), .ratio_round(1'b1),
        .vin_mv(rounded_vin_mv), .data(rounded_data)
    );

    // Slicer as the logic sees it, late by a whole number of nanoseconds if asked
    source_t source = FROM_CHAIN;
    logic    late_data = 1'b0;
    logic    history [64];
    int      history_at = 0;

    initial foreach (history[index]) history[index] = 1'b0;

    always #1 begin
        history[history_at] = data;
        late_data = history[(history_at + 64 - LATE_SLICER_NS) % 64];
        history_at = (history_at + 1) % 64;
    end

    always_comb begin
        case (source)
            STUCK_HIGH: slicer = 1'b1;
            STUCK_LOW:  slicer = 1'b0;
            LATE:       slicer = late_data;
            default:    slicer = data;
        endcase
    end

    // Checks
    int failures = 0;
    int checks = 0;
    int out_of_range = 0;
    string case_name = "start";

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 50)
                $display("FAIL %s: %s (code %0d round %0b ratio %0d ratio_round %0b tie %0b mute %0b done %0b at %.1f ns)",
                         case_name, what, code, round, ratio, ratio_round, tie, mute, done, $realtime);
        end
    endfunction

    function automatic bit at_reset_state();
        return mute === 1'b1 && done === 1'b0 && tie === 1'b1 && code === MID_CODE && round === 1'b1
               && ratio === MID_CODE && ratio_round === 1'b1;
    endfunction

    // Sequence as the outputs show it, once a cycle
    bit   monitoring = 1'b0;
    int   cycle = 0;
    int   bias_cycle = -1;
    int   release_cycle = -1;
    int   tie_fall_cycle = -1;
    int   done_cycle = -1;
    int   changes = 0;
    int   ratio_changes = 0;
    int   change_cycles [$];
    int   ratio_change_cycles [$];
    logic [5:0] last_code = MID_CODE;
    logic [5:0] last_ratio = MID_CODE;
    logic last_tie = 1'b1;
    logic last_done = 1'b0;

    always @(posedge clk) cycle++;
    always @(posedge bias_ok) bias_cycle = cycle;

    function automatic void clear_sequence();
        changes = 0;
        ratio_changes = 0;
        change_cycles.delete();
        ratio_change_cycles.delete();
        tie_fall_cycle = -1;
        done_cycle = -1;
        last_code = MID_CODE;
        last_ratio = MID_CODE;
        last_tie = 1'b1;
        last_done = 1'b0;
    endfunction

    always @(negedge clk) begin
        if (monitoring) begin
            check(!$isunknown({mute, done, tie, code, round, ratio, ratio_round}), "outputs known");
            check(mute === ~done, "mute high exactly while done is low");
            check(ratio_round === ~done, "ratio's rounding unit on exactly while done is low");
            if (done === 1'b1) check(tie === 1'b0, "tie low once done");
            if (tie === 1'b0) check(round === 1'b0, "rounding unit off whenever tie is low");
        end
        if (rst_n !== 1'b1) clear_sequence();
        else if (monitoring) begin
            if (done === 1'b1 && last_done !== 1'b1) done_cycle = cycle;
            if (last_done === 1'b1) check(done === 1'b1, "done held until reset");
            if (tie === 1'b0 && last_tie === 1'b1) begin
                tie_fall_cycle = cycle;
                check(changes >= BITS - 1, $sformatf("tie falls after %0d code changes, at least %0d", changes, BITS - 1));
            end
            if (tie === 1'b1 && last_tie !== 1'b1) check(1'b0, "tie high again without a reset");
            if (code !== last_code) begin
                if (done === 1'b1) check(last_done !== 1'b1, "code held once done");
                else begin
                    check(tie_fall_cycle < 0 || cycle == tie_fall_cycle, "code moves only in the amplifier search");
                    change_cycles.push_back(cycle);
                    changes++;
                end
            end
            if (ratio !== last_ratio) begin
                check(tie === 1'b0 && tie_fall_cycle >= 0 && cycle > tie_fall_cycle,
                      "ratio moves only once tie has fallen");
                check(done !== 1'b1, "ratio held once done");
                ratio_change_cycles.push_back(cycle);
                ratio_changes++;
            end
            last_code = code;
            last_ratio = ratio;
            last_tie = tie;
            last_done = done;
        end
    end

    function automatic void check_spacing(input int at [$], input int least, input string what);
        for (int index = 1; index < at.size(); index++)
            check(at[index] - at[index - 1] >= least,
                  $sformatf("%s changes %0d cycles apart, at least %0d", what, at[index] - at[index - 1], least));
    endfunction

    task automatic check_search_timing();
        int start;
        check(change_cycles.size() >= BITS - 1 && change_cycles.size() <= BITS,
              $sformatf("%0d code changes in the amplifier search", change_cycles.size()));
        check(ratio_change_cycles.size() >= BITS - 1 && ratio_change_cycles.size() <= BITS,
              $sformatf("%0d ratio changes in the ratio search", ratio_change_cycles.size()));
        if (change_cycles.size() > 0) begin
            check(change_cycles[0] - release_cycle >= SYNC_CYCLES + FIRST_CHANGE_AFTER_BIAS_CYCLES,
                  $sformatf("first code change %0d cycles after reset release, at least %0d",
                            change_cycles[0] - release_cycle, SYNC_CYCLES + FIRST_CHANGE_AFTER_BIAS_CYCLES));
            check(bias_cycle >= 0 && change_cycles[0] - bias_cycle >= FIRST_CHANGE_AFTER_BIAS_CYCLES,
                  $sformatf("first code change %0d cycles after bias_ok, at least %0d",
                            change_cycles[0] - bias_cycle, FIRST_CHANGE_AFTER_BIAS_CYCLES));
            check_spacing(change_cycles, BIT_CYCLES, "code");
        end
        if (ratio_change_cycles.size() > 0) begin
            check(tie_fall_cycle >= 0 && ratio_change_cycles[0] - tie_fall_cycle >= TIE_SETTLE_CYCLES + BIT_CYCLES,
                  $sformatf("first ratio change %0d cycles after tie fell, at least %0d",
                            ratio_change_cycles[0] - tie_fall_cycle, TIE_SETTLE_CYCLES + BIT_CYCLES));
            check_spacing(ratio_change_cycles, BIT_CYCLES, "ratio");
        end
        start = bias_cycle > release_cycle + SYNC_CYCLES ? bias_cycle : release_cycle + SYNC_CYCLES;
        check(done_cycle >= 0 && done_cycle - start <= DONE_AFTER_BIAS_CYCLES,
              $sformatf("done %0d cycles after bias_ok and the reset synchroniser, at most %0d",
                        done_cycle - start, DONE_AFTER_BIAS_CYCLES));
    endtask

    // Decision offsets of the reference chains
    real tied_mv [64];
    real ratio_mv [64];
    real rounded_mv [64];
    int  ideal_code;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int nearest(input real values [64]);
        int best = 0;
        for (int index = 1; index < 64; index++)
            if (magnitude(values[index]) < magnitude(values[best])) best = index;
        return best;
    endfunction

    task automatic sweep_references();
        for (int index = 0; index < 64; index++) begin
            probe_code = 6'(index);
            #(PROBE_SETTLE_NS);
            tied_mv[index] = tied_vin_mv - SLICER_TRIP_MV;
        end
        ideal_code = nearest(tied_mv);
        probe_code = 6'(ideal_code);
        for (int index = 0; index < 64; index++) begin
            probe_ratio = 6'(index);
            #(PROBE_SETTLE_NS);
            ratio_mv[index] = ratio_vin_mv - SLICER_TRIP_MV;
            rounded_mv[index] = rounded_vin_mv - SLICER_TRIP_MV;
        end
        probe_code = MID_CODE;
        probe_ratio = MID_CODE;
    endtask

    // A search keeps a trial bit unless the slicer is high, so with the rounding
    // unit on it ends at the highest ratio whose rounded trial is not above the trip
    function automatic int expected_ratio();
        int best = 0;
        for (int index = 0; index < 64; index++)
            if (rounded_mv[index] <= 0.0) best = index;
        return best;
    endfunction

    function automatic real local_step(input real values [64], input int at);
        int low, high;
        low = at > 0 ? at - 1 : 0;
        high = at < 63 ? at + 1 : 63;
        return (values[high] - values[low]) / real'(high - low);
    endfunction

    function automatic real larger_step(input real values [64], input int at);
        real below, above;
        below = at > 0 ? values[at] - values[at - 1] : 0.0;
        above = at < 63 ? values[at + 1] - values[at] : 0.0;
        return below > above ? below : above;
    endfunction

    // Reset, release, bias_ok after a delay or held high throughout
    real released_ns;

    task automatic start_calibration(input real bias_delay_ns);
        rst_n = 1'b0;
        carrier_bit = 1'b0;
        if (bias_delay_ns < 0.0) begin
            bias_ok = 1'b1;
            bias_cycle = cycle;
        end else begin
            bias_ok = 1'b0;
            bias_cycle = -1;
        end
        #(3.0 * CLOCK_NS + 3.0);
        clear_sequence();
        check(at_reset_state(), "reset state");
        monitoring = 1'b1;
        rst_n = 1'b1;
        released_ns = $realtime;
        release_cycle = cycle;
        if (bias_delay_ns >= 0.0) begin
            fork
                #(bias_delay_ns) bias_ok = 1'b1;
            join_none
        end
    endtask

    task automatic wait_done();
        fork
            wait (done === 1'b1);
            #(2.0 * DONE_LIMIT_NS);
        join_any
        disable fork;
        check(done === 1'b1, "done raised");
        check($realtime - released_ns <= DONE_LIMIT_NS,
              $sformatf("done %.1f ns after reset release, at most %.0f ns", $realtime - released_ns, DONE_LIMIT_NS));
        repeat (2) @(negedge clk);
        check(round === 1'b0 && ratio_round === 1'b0 && tie === 1'b0, "tie and both rounding units off once done");
    endtask

    // A held code or ratio at either rail is out of range
    function automatic void report_rail();
        if (code == 0 || code == 63) begin
            out_of_range++;
            $display("out of range: %s holds code %0d", case_name, code);
        end
        if (ratio == 0 || ratio == 63) begin
            out_of_range++;
            $display("out of range: %s holds ratio %0d", case_name, ratio);
        end
    endfunction

    // Held codes against the references: the nearest code with the inputs tied,
    // moved down by the threshold step, and the ratio that the rounded search gives
    task automatic check_held(input int strap, input bit code_rail, input bit ratio_rail);
        int expected, ratio_expected;
        expected = ideal_code - 2 * strap;
        if (expected < 0) expected = 0;
        check(int'(code) == expected,
              $sformatf("held code %0d, nearest %0d, level %0d gives %0d", code, ideal_code, strap, expected));
        if (strap == 0 && tied_mv[0] <= 0.0 && tied_mv[63] >= 0.0)
            check(magnitude(tied_mv[ideal_code]) <= 0.5 * local_step(tied_mv, ideal_code),
                  $sformatf("amplifier residual %.2f mV within half an LSB (%.2f mV)",
                            magnitude(tied_mv[ideal_code]), 0.5 * local_step(tied_mv, ideal_code)));
        if (strap > 0 && ideal_code > 0)
            check(tied_mv[code] < tied_mv[ideal_code], "threshold step toward data = 0");

        ratio_expected = expected_ratio();
        check(int'(ratio) == ratio_expected,
              $sformatf("held ratio %0d, the rounded search gives %0d (nearest %0d)", ratio, ratio_expected,
                        nearest(ratio_mv)));
        check(ratio_mv[63] > ratio_mv[0], "a higher ratio raises the slicer input");
        if (ratio_mv[0] <= 0.0 && ratio_mv[63] >= 0.0)
            check(magnitude(ratio_mv[ratio]) <= 0.5 * larger_step(ratio_mv, int'(ratio)),
                  $sformatf("residual %.2f mV within half a ratio step (%.2f mV)",
                            magnitude(ratio_mv[ratio]), 0.5 * larger_step(ratio_mv, int'(ratio))));
        report_rail();
        check((code == 0 || code == 63) == code_rail, code_rail ? "code ends at a rail" : "code ends inside the range");
        check((ratio == 0 || ratio == 63) == ratio_rail, ratio_rail ? "ratio ends at a rail" : "ratio ends inside the range");
    endtask

    // The references sweep in a process of their own, since Verilator 5.046 built
    // no C++ for a fork in a task called from this many places
    bit sweep_wanted = 1'b0;

    always begin
        wait (sweep_wanted);
        sweep_references();
        sweep_wanted = 1'b0;
    end

    // One calibration at both offsets, the references swept alongside
    task automatic calibrate(input real amp_mv, input real junction_ln, input int strap, input real bias_delay_ns);
        amp_offset_mv = amp_mv;
        junction_offset_ln = junction_ln;
        level = 2'(strap);
        source = FROM_CHAIN;
        sweep_wanted = 1'b1;
        start_calibration(bias_delay_ns);
        wait_done();
        wait (!sweep_wanted);
    endtask

    // Offsets that put a trip point at a fractional code or ratio: the amplifier
    // offset with the inputs tied, and the junction offset at the code nearest the first
    function automatic real stage1_at_trip();
        return STAGE2_LIMIT_MV / STAGE2_GAIN * $atanh(SLICER_TRIP_MV / STAGE2_LIMIT_MV);
    endfunction

    function automatic real amp_for(input real position);
        return stage1_at_trip() - CHAIN_OFFSET_MV - DAC_STEP_MV * (position - 31.5);
    endfunction

    function automatic int code_for(input real position);
        int best;
        best = int'($floor(position + 0.5));
        return best < 0 ? 0 : (best > 63 ? 63 : best);
    endfunction

    function automatic real junction_for(input real ratio_position, input real amp_position);
        real stage1_mv;
        stage1_mv = stage1_at_trip() - CHAIN_OFFSET_MV - amp_for(amp_position)
                    - DAC_STEP_MV * (real'(code_for(amp_position)) - 31.5);
        return STAGE1_LIMIT_MV / STAGE1_GAIN * $atanh(stage1_mv / STAGE1_LIMIT_MV) / THERMAL_MV
               - RATIO_GAIN * $ln((RATIO_BASE_UNITS + ratio_position) / (RATIO_BASE_UNITS + RATIO_NEUTRAL_CODE));
    endfunction

    // Keeps a swept position a tenth of a step from a tie between two codes
    function automatic real off_tie(input real position);
        real fraction;
        fraction = position - $floor(position);
        return (fraction > 0.4 && fraction < 0.6) ? position + 0.2 : position;
    endfunction

    function automatic bit at_rail(input int value);
        return value == 0 || value == 63;
    endfunction

    // 32 bits of PRBS7 (x^7 + x^6 + 1, seed all ones), cut short by a reset if asked
    int data_edges = 0;
    always @(data) data_edges++;

    task automatic prbs(input int bits);
        logic [6:0] state;
        state = 7'h7f;
        for (int index = 0; index < bits; index++) begin
            carrier_bit = state[6];
            state = {state[5:0], state[6] ^ state[5]};
            #(1000.0 / RATE_MBPS);
        end
        carrier_bit = 1'b0;
    endtask

    // Steps of the sequence at which a reset is tried
    function automatic bit reached(input int step);
        return step == 0 ? changes >= 2 : step == 1 ? tie === 1'b0 : ratio_changes >= 2;
    endfunction

    task automatic reset_when(input string where);
        #7.0 rst_n = 1'b0;
        #1.0 check(at_reset_state(), $sformatf("reset state at once after a reset %s", where));
    endtask

    // Cases
    real positions [$];
    real amp_position, ratio_position;
    int  held;

    initial begin
        // Both searches across their ranges, each trip point at a fraction of a step
        for (real position = 0.2; position < 63.0; position += 1.37) positions.push_back(position);
        positions.push_back(31.45);
        positions.push_back(31.55);
        positions.push_back(32.45);
        positions.push_back(32.55);
        foreach (positions[index]) begin
            ratio_position = off_tie(8.3 + 0.93 * index);
            case_name = $sformatf("amplifier offset at code %.2f, ratio %.2f", positions[index], ratio_position);
            calibrate(amp_for(positions[index]), junction_for(ratio_position, positions[index]), 0, BIAS_DELAY_NS);
            check_search_timing();
            check_held(0, at_rail(ideal_code), at_rail(expected_ratio()));
        end
        foreach (positions[index]) begin
            amp_position = off_tie(5.3 + 1.13 * index);
            case_name = $sformatf("junction offset at ratio %.2f, code %.2f", positions[index], amp_position);
            calibrate(amp_for(amp_position), junction_for(positions[index], amp_position), 0, BIAS_DELAY_NS);
            check_search_timing();
            check_held(0, at_rail(ideal_code), at_rail(expected_ratio()));
        end

        // Offsets past either end of each range
        positions = '{-3.0, -1.2, 64.2, 66.0};
        foreach (positions[index]) begin
            case_name = $sformatf("amplifier offset past the range (code %.2f)", positions[index]);
            calibrate(amp_for(positions[index]), 0.0, 0, BIAS_DELAY_NS);
            check(int'(code) == (positions[index] < 0.0 ? 0 : 63), "search ends at the near rail");
            check_held(0, 1'b1, at_rail(expected_ratio()));
            case_name = $sformatf("junction offset past the range (ratio %.2f)", positions[index]);
            calibrate(amp_for(40.3), junction_for(positions[index], 40.3), 0, BIAS_DELAY_NS);
            check(int'(ratio) == (positions[index] < 0.0 ? 0 : 63), "ratio search ends at the near rail");
            check_held(0, 1'b0, 1'b1);
        end

        // bias_ok at its latest: the codes hold with mute and tie high until it rises
        case_name = "bias_ok late";
        amp_offset_mv = amp_for(20.3);
        junction_offset_ln = junction_for(44.7, 20.3);
        level = 2'd0;
        sweep_wanted = 1'b1;
        start_calibration(LATE_BIAS_NS);
        while (bias_ok !== 1'b1) begin
            @(negedge clk);
            check(at_reset_state(), "reset state held while bias_ok is low");
        end
        wait_done();
        wait (!sweep_wanted);
        check_search_timing();
        check_held(0, 1'b0, 1'b0);

        // Threshold settings, and saturation at code 0; the ratio is not moved
        for (int strap = 0; strap < 4; strap++) begin
            case_name = $sformatf("level %0d", strap);
            calibrate(amp_for(40.3), junction_for(23.2, 40.3), strap, BIAS_DELAY_NS);
            check_held(strap, 1'b0, 1'b0);
        end
        for (int strap = 1; strap < 4; strap++) begin
            case_name = $sformatf("level %0d near code 0", strap);
            calibrate(amp_for(3.3), junction_for(35.8, 3.3), strap, BIAS_DELAY_NS);
            check_held(strap, strap >= 2, 1'b0);
        end

        // Reset in the amplifier search, in the tie settle and in the ratio search,
        // each followed by a clean calibration; bias_ok stays up
        for (int step = 0; step < 3; step++) begin
            case_name = $sformatf("reset %s", step == 0 ? "in the amplifier search"
                                            : step == 1 ? "in the tie settle" : "in the ratio search");
            amp_offset_mv = amp_for(47.7);
            junction_offset_ln = junction_for(12.2, 47.7);
            level = 2'd0;
            start_calibration(BIAS_HELD);
            for (int cycles = 0; cycles < 100 && !reached(step); cycles++) @(negedge clk);
            check(reached(step), "the sequence reaches the step");
            reset_when(case_name);
            case_name = {case_name, ", then a calibration"};
            calibrate(amp_for(12.6), junction_for(50.3, 12.6), 0, BIAS_HELD);
            check_search_timing();
            check_held(0, 1'b0, 1'b0);
        end

        // Reset during data: the codes hold while data runs, then a reset mutes at once
        case_name = "data";
        calibrate(amp_for(29.8), junction_for(33.3, 29.8), 1, BIAS_DELAY_NS);
        held = int'(code);
        data_edges = 0;
        fork
            prbs(256);
            repeat (20) begin
                @(negedge clk);
                check(done === 1'b1 && mute === 1'b0 && int'(code) == held && round === 1'b0 && tie === 1'b0,
                      "code, done, tie and mute held while data runs");
            end
        join
        check(data_edges >= 8, $sformatf("the slicer followed the carrier (%0d edges)", data_edges));
        case_name = "reset during data";
        fork
            prbs(32);
            #(12.5 * 1000.0 / RATE_MBPS) rst_n = 1'b0;
        join
        check(at_reset_state(), "reset state after a reset during data");
        check(carrier === 1'b0, "carrier off once muted");
        case_name = "calibration after a reset during data";
        calibrate(amp_for(29.8), junction_for(33.3, 29.8), 1, BIAS_HELD);
        check_search_timing();
        check(int'(code) == held, $sformatf("same code after the reset (%0d, before %0d)", code, held));

        // Slicer stuck at each rail: both searches end at the far end and say so
        case_name = "slicer stuck high";
        amp_offset_mv = 0.0;
        junction_offset_ln = 0.0;
        level = 2'd0;
        source = STUCK_HIGH;
        start_calibration(BIAS_DELAY_NS);
        wait_done();
        check_search_timing();
        check(code === 6'd0 && ratio === 6'd0, "stuck-high slicer ends at code 0 and ratio 0");
        report_rail();
        case_name = "slicer stuck low";
        source = STUCK_LOW;
        start_calibration(BIAS_DELAY_NS);
        wait_done();
        check_search_timing();
        check(code === 6'd63 && ratio === 6'd63, "stuck-low slicer ends at code 63 and ratio 63");
        report_rail();

        // A slicer that answers 15 ns after each code change is still read right
        case_name = "slicer late by 15 ns";
        amp_offset_mv = amp_for(44.2);
        junction_offset_ln = junction_for(18.7, 44.2);
        level = 2'd0;
        sweep_wanted = 1'b1;
        source = LATE;
        start_calibration(BIAS_DELAY_NS);
        wait_done();
        wait (!sweep_wanted);
        source = FROM_CHAIN;
        check_held(0, 1'b0, 1'b0);

        monitoring = 1'b0;
        $display("out_of_range = %0d", out_of_range);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
