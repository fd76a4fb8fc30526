// Self-checking test of mt_cal against a slicer with known offsets, in DAC and ratio steps.

`timescale 1ns / 1ps

module mt_cal_test;

    localparam real RATIO_STEP_LSB = 0.3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic [1:0] level = 2'd0;
    logic       mute;
    logic       done;
    logic       tie;
    logic [5:0] code;
    logic       round;
    logic [5:0] ratio;
    logic       ratio_round;

    real amp_offset = 0.0;
    real junction_offset = 0.0;
    int  stuck = -1;
    int  failures = 0;
    logic slicer;

    mt_cal dut (
        .clk, .rst_n, .bias_ok, .slicer, .level,
        .mute, .done, .tie, .code, .round, .ratio, .ratio_round
    );

    always #10 clk = ~clk;

    // Chain model in DAC steps: each rounding unit is half a step of its own
    // toward data = 0, and the junction pair is out of the loop while tie is high.
    function automatic real decision_at(input real dac, input real trim);
        real value;
        value = dac - amp_offset;
        if (tie !== 1'b1) value += RATIO_STEP_LSB * (trim - junction_offset);
        return value;
    endfunction

    // Written out here, since @* does not see what a function reads
    real slicer_input;

    always @* begin
        slicer_input = real'(code) - (round ? 0.5 : 0.0) - amp_offset;
        if (tie !== 1'b1)
            slicer_input += RATIO_STEP_LSB * (real'(ratio) - (ratio_round ? 0.5 : 0.0) - junction_offset);
        if (stuck >= 0) slicer = (stuck != 0);
        else slicer = slicer_input > 0.0;
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s (code %0d round %0b ratio %0d ratio_round %0b tie %0b mute %0b done %0b at %0t)",
                     what, code, round, ratio, ratio_round, tie, mute, done, $time);
        end
    endtask

    function automatic bit at_reset_state();
        return mute === 1'b1 && done === 1'b0 && tie === 1'b1 && code === 6'b100000 && round === 1'b1
               && ratio === 6'b100000 && ratio_round === 1'b1;
    endfunction

    // Tie never high once done, and the rounding unit off whenever tie is low
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (done === 1'b1) check(tie === 1'b0, "tie low after done");
            if (tie === 1'b0) check(round === 1'b0, "rounding unit off once tie is low");
        end
    end

    // Time from the last reset release to done
    real released_ns = 0.0;

    task automatic wait_done(input real limit_ns, output real took_ns);
        while (!done && ($realtime - released_ns) < limit_ns) @(posedge clk);
        took_ns = $realtime - released_ns;
    endtask

    task automatic power_up(input real bias_delay_ns);
        rst_n   = 1'b0;
        bias_ok = 1'b0;
        #95;
        check(at_reset_state(), "reset state");
        rst_n = 1'b1;
        released_ns = $realtime;
        fork
            begin
                #(bias_delay_ns);
                bias_ok = 1'b1;
            end
        join_none
    endtask

    function automatic int clamped(input real value);
        int best;
        best = $rtoi($floor(value + 0.5));
        if (best < 0) best = 0;
        if (best > 63) best = 63;
        return best;
    endfunction

    // The ratio that cancels what the held code leaves, rounding unit off
    function automatic int nearest_ratio(input int held);
        return clamped(junction_offset - (real'(held) - amp_offset) / RATIO_STEP_LSB);
    endfunction

    task automatic clean_search(input real amp, input real junction, input real bias_delay_ns);
        real took;
        int  expected_code, expected_ratio;
        amp_offset = amp;
        junction_offset = junction;
        stuck = -1;
        level = 2'd0;
        power_up(bias_delay_ns);
        wait_done(2000.0, took);
        expected_code = clamped(amp);
        expected_ratio = nearest_ratio(expected_code);
        check(done === 1'b1, $sformatf("done for offsets %0.2f and %0.2f", amp, junction));
        check(took <= 1000.0, $sformatf("done within 1 us for offsets %0.2f and %0.2f (%0.0f ns)", amp, junction, took));
        check(mute === 1'b0 && round === 1'b0 && ratio_round === 1'b0 && tie === 1'b0,
              "mute, tie and both rounding units released");
        check(code == expected_code, $sformatf("amplifier offset %0.2f gives code %0d, expected %0d", amp, code, expected_code));
        check(ratio == expected_ratio, $sformatf("junction offset %0.2f with code %0d gives ratio %0d, expected %0d",
                                                 junction, code, ratio, expected_ratio));
        if (expected_ratio > 0 && expected_ratio < 63) begin
            real residual;
            residual = decision_at(real'(code), real'(ratio)) / RATIO_STEP_LSB;
            check(residual <= 0.5 && residual >= -0.5,
                  $sformatf("residual %0.2f ratio steps, within half a step", residual));
        end
    endtask

    real took_ns;
    real amp_offsets[6] = '{5.2, 17.7, 31.4, 32.6, 45.1, 58.9};
    real junction_offsets[6] = '{3.3, 14.8, 30.6, 33.4, 49.2, 60.7};
    int  reset_cycles[3] = '{8, 21, 30};

    initial begin
        foreach (amp_offsets[i]) clean_search(amp_offsets[i], 32.0 + 0.6 * i, 0.0);
        foreach (junction_offsets[i]) clean_search(20.8 + 3.0 * i, junction_offsets[i], 0.0);

        // bias_ok at its latest: nothing moves before it, and both searches still end right
        amp_offset = 20.3;
        junction_offset = 40.4;
        power_up(200.0);
        repeat (8) @(posedge clk);
        check(at_reset_state(), "reset state held while bias_ok is low");
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 20 && ratio == nearest_ratio(20),
              $sformatf("late bias_ok search gives code %0d ratio %0d", code, ratio));
        check(took_ns <= 1000.0, $sformatf("late bias_ok done within 1 us (%0.0f ns)", took_ns));
        $display("done %0.0f ns after reset release with bias_ok at 200 ns", took_ns);

        // Reset in the amplifier search, the tie settle and the ratio search
        foreach (reset_cycles[index]) begin
            int cycles;
            cycles = reset_cycles[index];
            amp_offset = 40.2;
            junction_offset = 12.1;
            power_up(0.0);
            repeat (cycles) @(posedge clk);
            check(done === 1'b0, "search under way");
            #3 rst_n = 1'b0;
            #1;
            check(at_reset_state(), $sformatf("reset %0d cycles after release", cycles));
            amp_offset = 12.6;
            junction_offset = 50.3;
            #50 rst_n = 1'b1;
            released_ns = $realtime;
            wait_done(2000.0, took_ns);
            check(done === 1'b1 && code == 13 && ratio == nearest_ratio(13),
                  $sformatf("search after a reset in the sequence gives code %0d ratio %0d", code, ratio));
        end

        // Stuck slicer ends both searches at a rail
        stuck = 1;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 0 && ratio == 0, $sformatf("slicer stuck high ends at code 0 ratio 0 (%0d, %0d)", code, ratio));
        if (code == 0 || code == 63) $display("out of range: amplifier search ended at rail code %0d", code);
        if (ratio == 0 || ratio == 63) $display("out of range: ratio search ended at rail ratio %0d", ratio);
        stuck = 0;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 63 && ratio == 63, $sformatf("slicer stuck low ends at code 63 ratio 63 (%0d, %0d)", code, ratio));
        if (code == 0 || code == 63) $display("out of range: amplifier search ended at rail code %0d", code);
        if (ratio == 0 || ratio == 63) $display("out of range: ratio search ended at rail ratio %0d", ratio);
        stuck = -1;

        // Threshold step lowers the code, toward data = 0, and saturates at 0; the ratio stays
        amp_offset = 30.1;
        junction_offset = 25.2;
        level = 2'd3;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 24 && ratio == nearest_ratio(30),
              $sformatf("level 3 moves code 30 to 24 (code %0d ratio %0d)", code, ratio));
        amp_offset = 3.2;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 0, $sformatf("level 3 saturates code 3 at 0 (code %0d)", code));
        level = 2'd1;
        amp_offset = 30.1;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 28, $sformatf("level 1 moves code 30 to 28 (code %0d)", code));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "mt_cal test failed");
        $finish;
    end

endmodule
