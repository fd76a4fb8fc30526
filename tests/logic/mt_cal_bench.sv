// Self-checking bench of mt_cal around the real-number chain model.

`timescale 1ns / 1ps

module mt_cal_bench;

    `include "mt_chain_params.svh"

    localparam real CLOCK_NS = 20.0;
    localparam real DONE_LIMIT_NS = 1000.0;
    localparam real BIAS_DELAY_NS = 40.0;
    localparam real LATE_BIAS_NS = 190.0;
    localparam real BIAS_HELD = -1.0;
    localparam real PROBE_SETTLE_NS = 12.0;
    localparam int  LATE_SLICER_NS = 35;
    localparam real RATE_MBPS = 622.0;
    localparam real PIN_DBM = -25.0;
    localparam logic [5:0] MID_CODE = 6'd32;

    // Lower bounds from the calibration sequence, in clock cycles
    localparam int SYNC_CYCLES = 2;
    localparam int SETTLE_CYCLES = 4;
    localparam int BIT_CYCLES = 4;

    // Slicer sources
    typedef enum int { FROM_CHAIN, STUCK_HIGH, STUCK_LOW, LATE } source_t;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic [1:0] level = 2'd0;
    logic       slicer;
    logic       mute;
    logic       done;
    logic [5:0] code;
    logic       round;

    mt_cal dut (
        .clk, .rst_n, .bias_ok, .slicer, .level,
        .mute, .done, .code, .round
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Chain under calibration; the carrier only passes while mute is low
    logic carrier_bit = 1'b0;
    logic carrier;
    real  extra_offset_mv = 0.0;
    real  vin_mv;
    logic data;

    assign carrier = carrier_bit && (mute === 1'b0);

    mt_chain chain (
        .carrier, .pin_dbm(PIN_DBM), .extra_offset_mv, .code, .round,
        .vin_mv, .data
    );

    // Reference chain, swept through every code at the same offset
    logic [5:0] probe_code = MID_CODE;
    real  probe_vin_mv;
    logic probe_data;

    mt_chain reference (
        .carrier(1'b0), .pin_dbm(PIN_DBM), .extra_offset_mv, .code(probe_code), .round(1'b0),
        .vin_mv(probe_vin_mv), .data(probe_data)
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
                $display("FAIL %s: %s (code %0d round %0b mute %0b done %0b at %.1f ns)",
                         case_name, what, code, round, mute, done, $realtime);
        end
    endfunction

    function automatic bit at_reset_state();
        return mute === 1'b1 && done === 1'b0 && code === MID_CODE && round === 1'b1;
    endfunction

    // Mute high whenever done is low, and outputs always known
    bit monitoring = 1'b0;

    always @(negedge clk) begin
        if (monitoring) begin
            check(!$isunknown({mute, done, code, round}), "outputs known");
            check(mute === ~done, "mute high exactly while done is low");
        end
    end

    // Code changes during a search: none before bias_ok has settled, then one bit at a time
    int   cycle = 0;
    int   bias_cycle = -1;
    int   release_cycle = -1;
    int   changes = 0;
    int   change_cycles [$];
    logic [5:0] last_code = MID_CODE;

    always @(posedge clk) cycle++;
    always @(posedge bias_ok) bias_cycle = cycle;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) last_code = MID_CODE;
        else if (code !== last_code) begin
            change_cycles.push_back(cycle);
            changes++;
            last_code = code;
        end
    end

    task automatic check_search_timing(input bit expect_changes);
        if (expect_changes) check(change_cycles.size() > 0, "the search moved the code");
        if (change_cycles.size() > 0) begin
            check(change_cycles[0] - release_cycle >= 2 * SYNC_CYCLES + SETTLE_CYCLES + BIT_CYCLES,
                  $sformatf("first code change %0d cycles after reset release, at least %0d",
                            change_cycles[0] - release_cycle, 2 * SYNC_CYCLES + SETTLE_CYCLES + BIT_CYCLES));
            check(bias_cycle >= 0 && change_cycles[0] - bias_cycle >= SYNC_CYCLES + SETTLE_CYCLES + BIT_CYCLES,
                  $sformatf("first code change %0d cycles after bias_ok, at least %0d",
                            change_cycles[0] - bias_cycle, SYNC_CYCLES + SETTLE_CYCLES + BIT_CYCLES));
            for (int index = 1; index < change_cycles.size(); index++)
                check(change_cycles[index] - change_cycles[index - 1] >= BIT_CYCLES,
                      $sformatf("code changes %0d cycles apart, at least %0d",
                                change_cycles[index] - change_cycles[index - 1], BIT_CYCLES));
        end
    endtask

    // Decision offset at every code, rounding unit off
    real reference_mv [64];

    task automatic sweep_reference();
        for (int index = 0; index < 64; index++) begin
            probe_code = 6'(index);
            #(PROBE_SETTLE_NS);
            reference_mv[index] = probe_vin_mv - SLICER_TRIP_MV;
        end
        probe_code = MID_CODE;
    endtask

    function automatic int nearest_code();
        int best = 0;
        for (int index = 1; index < 64; index++)
            if ((reference_mv[index] < 0 ? -reference_mv[index] : reference_mv[index])
                < (reference_mv[best] < 0 ? -reference_mv[best] : reference_mv[best]))
                best = index;
        return best;
    endfunction

    function automatic real local_lsb_mv(input int at);
        int low, high;
        low = at > 0 ? at - 1 : 0;
        high = at < 63 ? at + 1 : 63;
        return (reference_mv[high] - reference_mv[low]) / real'(high - low);
    endfunction

    // Reset, release, bias_ok after a delay or held high throughout, and wait for done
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
        changes = 0;
        change_cycles.delete();
        #(3.0 * CLOCK_NS + 3.0);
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
        check(round === 1'b0, "rounding unit off once done");
    endtask

    // A held code at either rail is out of range
    function automatic void report_rail();
        if (code == 0 || code == 63) begin
            out_of_range++;
            $display("out of range: %s holds code %0d", case_name, code);
        end
    endfunction

    // Held code against the reference: nearest code, moved down by the threshold step
    task automatic check_held_code(input int strap, input bit rail_expected);
        int ideal, expected;
        ideal = nearest_code();
        expected = ideal - 2 * strap;
        if (expected < 0) expected = 0;
        check(int'(code) == expected,
              $sformatf("held code %0d, nearest %0d, level %0d gives %0d", code, ideal, strap, expected));
        if (strap == 0 && reference_mv[0] <= 0.0 && reference_mv[63] >= 0.0) begin
            real residual;
            residual = reference_mv[code] < 0 ? -reference_mv[code] : reference_mv[code];
            check(residual <= 0.5 * local_lsb_mv(int'(code)),
                  $sformatf("residual %.2f mV within half an LSB (%.2f mV)", residual, 0.5 * local_lsb_mv(int'(code))));
        end
        if (strap > 0 && ideal > 0)
            check(reference_mv[code] < reference_mv[ideal], "threshold step toward data = 0");
        report_rail();
        check((code == 0 || code == 63) == rail_expected,
              rail_expected ? "search ends at a rail" : "search ends inside the range");
    endtask

    // One calibration at an offset, the reference swept alongside
    task automatic calibrate(input real offset_mv, input int strap, input real bias_delay_ns);
        extra_offset_mv = offset_mv;
        level = 2'(strap);
        source = FROM_CHAIN;
        fork
            sweep_reference();
            begin
                start_calibration(bias_delay_ns);
                wait_done();
            end
        join
    endtask

    // Offsets that put the chain's trip point at a fractional code
    real zero_mv [64];

    function automatic real offset_for(input real position);
        int below;
        real fraction;
        if (position <= 0.0) return -(zero_mv[0] + position * (zero_mv[1] - zero_mv[0]));
        if (position >= 63.0) return -(zero_mv[63] + (position - 63.0) * (zero_mv[63] - zero_mv[62]));
        below = int'($floor(position));
        fraction = position - real'(below);
        return -(zero_mv[below] + fraction * (zero_mv[below + 1] - zero_mv[below]));
    endfunction

    function automatic bit ends_at_rail(input int ideal);
        return ideal == 0 || ideal == 63;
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

    // Cases
    real positions [$];
    real offset_mv;
    int  held;

    initial begin
        // Decision offset at every code with no added offset
        extra_offset_mv = 0.0;
        sweep_reference();
        zero_mv = reference_mv;
        check(zero_mv[63] - zero_mv[0] > 0.0, "DAC raises the slicer input with the code");

        // Calibrations across the DAC's range, trip points at fractions of a code
        case_name = "offset sweep";
        for (real position = 0.2; position < 63.0; position += 1.37) positions.push_back(position);
        positions.push_back(31.45);
        positions.push_back(31.55);
        positions.push_back(32.45);
        positions.push_back(32.55);
        foreach (positions[index]) begin
            offset_mv = offset_for(positions[index]);
            case_name = $sformatf("offset %.2f mV (code %.2f)", offset_mv, positions[index]);
            calibrate(offset_mv, 0, BIAS_DELAY_NS);
            check_search_timing(1'b1);
            check_held_code(0, ends_at_rail(nearest_code()));
        end

        // Offsets past either end of the range
        positions = '{-3.0, -1.2, 64.2, 66.0};
        foreach (positions[index]) begin
            offset_mv = offset_for(positions[index]);
            case_name = $sformatf("offset %.2f mV past the range (code %.2f)", offset_mv, positions[index]);
            calibrate(offset_mv, 0, BIAS_DELAY_NS);
            check(int'(code) == (positions[index] < 0.0 ? 0 : 63), "search ends at the near rail");
            check_held_code(0, 1'b1);
        end

        // bias_ok late: the code holds at mid code with mute high until it rises
        case_name = "bias_ok late";
        extra_offset_mv = offset_for(20.3);
        level = 2'd0;
        fork
            sweep_reference();
            begin
                start_calibration(LATE_BIAS_NS);
                while (bias_ok !== 1'b1) begin
                    @(negedge clk);
                    check(mute === 1'b1 && done === 1'b0 && code === MID_CODE && round === 1'b1,
                          "reset state held while bias_ok is low");
                end
                wait_done();
            end
        join
        check_search_timing(1'b1);
        check_held_code(0, 1'b0);

        // Threshold settings, and saturation at code 0
        for (int strap = 0; strap < 4; strap++) begin
            case_name = $sformatf("level %0d", strap);
            calibrate(offset_for(40.3), strap, BIAS_DELAY_NS);
            check_held_code(strap, 1'b0);
        end
        for (int strap = 1; strap < 4; strap++) begin
            case_name = $sformatf("level %0d near code 0", strap);
            calibrate(offset_for(3.3), strap, BIAS_DELAY_NS);
            check_held_code(strap, strap >= 2);
        end

        // Reset in the middle of a search restarts it with mute high; bias_ok stays up
        case_name = "reset during search";
        extra_offset_mv = offset_for(47.7);
        level = 2'd0;
        start_calibration(BIAS_HELD);
        wait (changes >= 2);
        #7.0 rst_n = 1'b0;
        #1.0 check(at_reset_state(), "reset state at once after a reset during the search");
        case_name = "calibration after a reset during search";
        calibrate(offset_for(12.6), 0, BIAS_HELD);
        check_search_timing(1'b1);
        check_held_code(0, 1'b0);

        // Reset during data: the code holds while data runs, then a reset mutes at once
        case_name = "data";
        calibrate(offset_for(29.8), 1, BIAS_DELAY_NS);
        held = int'(code);
        data_edges = 0;
        fork
            prbs(256);
            repeat (20) begin
                @(negedge clk);
                check(done === 1'b1 && mute === 1'b0 && int'(code) == held && round === 1'b0,
                      "code, done and mute held while data runs");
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
        calibrate(offset_for(29.8), 1, BIAS_HELD);
        check_search_timing(1'b1);
        check(int'(code) == held, $sformatf("same code after the reset (%0d, before %0d)", code, held));

        // Slicer stuck at each rail: the search ends at the far end and says so
        case_name = "slicer stuck high";
        extra_offset_mv = 0.0;
        level = 2'd0;
        source = STUCK_HIGH;
        start_calibration(BIAS_DELAY_NS);
        wait_done();
        check_search_timing(1'b1);
        check(code === 6'd0, "stuck-high slicer ends at code 0");
        report_rail();
        case_name = "slicer stuck low";
        source = STUCK_LOW;
        start_calibration(BIAS_DELAY_NS);
        wait_done();
        check_search_timing(1'b1);
        check(code === 6'd63, "stuck-low slicer ends at code 63");
        report_rail();

        // A slicer that answers 35 ns after each code change is still read right
        case_name = "slicer late by 35 ns";
        extra_offset_mv = offset_for(44.25);
        level = 2'd0;
        fork
            sweep_reference();
            begin
                source = LATE;
                start_calibration(BIAS_DELAY_NS);
                wait_done();
            end
        join
        source = FROM_CHAIN;
        check_held_code(0, 1'b0);

        monitoring = 1'b0;
        $display("out_of_range = %0d", out_of_range);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
