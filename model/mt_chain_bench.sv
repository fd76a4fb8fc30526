// Chain model with mt_cal around it; mtmeas.chain_model reads what it prints.

`timescale 1ns / 1ps

module mt_chain_bench;

    localparam real CLOCK_NS = 20.0;
    localparam real BIAS_DELAY_NS = 120.0;

    // Run plan from plusargs
    int level = 3;
    int pin_first = -35;
    int pin_last = -15;
    int swing_only = 0;
    int offsets = 0;
    real offset_low_mv = -150.0;
    real offset_high_mv = 150.0;
    real rate_mbps = 622.0;
    real swing_dbm = -25.0;

    // Chain and logic
    logic carrier = 1'b0;
    real pin_dbm = -25.0;
    real extra_offset_mv = 0.0;
    logic [5:0] code;
    logic round;
    real vin_mv;
    logic data;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b0;
    logic mute, done;
    logic [5:0] cal_code;
    logic cal_round;

    logic forced = 1'b1;
    logic [5:0] forced_code = 6'd32;
    logic forced_round = 1'b0;

    assign code = forced ? forced_code : cal_code;
    assign round = forced ? forced_round : cal_round;

    mt_chain chain (
        .carrier        (carrier),
        .pin_dbm        (pin_dbm),
        .extra_offset_mv(extra_offset_mv),
        .code           (code),
        .round          (round),
        .vin_mv         (vin_mv),
        .data           (data)
    );

    mt_cal calibration (
        .clk    (clk),
        .rst_n  (rst_n),
        .bias_ok(bias_ok),
        .slicer (data),
        .level  (2'(level)),
        .mute   (mute),
        .done   (done),
        .code   (cal_code),
        .round  (cal_round)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Data edges while a pattern runs
    logic recording = 1'b0;
    always @(data) if (recording) $display("edge %.4f %0d", $realtime, data);

    // Carrier off, on, off at mid code, as the swing testbench does
    task automatic swing_burst(real power_dbm);
        forced = 1'b1;
        forced_code = 6'd32;
        forced_round = 1'b0;
        carrier = 1'b0;
        pin_dbm = power_dbm;
        #20.0;
        $display("swing %.1f", power_dbm);
        fork
            begin
                #3.0 carrier = 1'b1;
                #5.0 carrier = 1'b0;
            end
            begin
                for (int step = 0; step <= 1300; step++) begin
                    $display("sample %.3f %.4f", step * 0.01, vin_mv);
                    #0.01;
                end
            end
        join
        $display("swing_end");
    endtask

    // Reset, bias_ok after a delay, search until done
    task automatic calibrate();
        real released;
        forced = 1'b0;
        carrier = 1'b0;
        rst_n = 1'b0;
        bias_ok = 1'b0;
        #(5.0 * CLOCK_NS);
        rst_n = 1'b1;
        released = $realtime;
        #(BIAS_DELAY_NS) bias_ok = 1'b1;
        fork
            begin
                wait (done === 1'b1);
                #(3.0 * CLOCK_NS);
            end
            #2000.0;
        join_any
        disable fork;
        $display("calibrated done=%0d done_ns=%.1f code=%0d round=%0d vin_mv=%.4f", done, $realtime - released,
                 cal_code, cal_round, vin_mv);
    endtask

    // 32 bits of PRBS7, x^7 + x^6 + 1 from an all-ones seed
    task automatic pattern(real power_dbm);
        real bit_ns;
        logic [6:0] state;
        logic newest;
        bit_ns = 1000.0 / rate_mbps;
        pin_dbm = power_dbm;
        carrier = 1'b0;
        #20.0;
        $display("pattern %.1f start %.4f bit %.6f level %0d", power_dbm, $realtime, bit_ns, data);
        recording = 1'b1;
        state = 7'h7f;
        for (int index = 0; index < 32; index++) begin
            carrier = state[6];
            newest = state[6] ^ state[5];
            state = {state[5:0], newest};
            #(bit_ns);
        end
        carrier = 1'b0;
        #(5.0 * bit_ns);
        recording = 1'b0;
        $display("pattern_end %.4f", $realtime);
    endtask

    initial begin
        void'($value$plusargs("level=%d", level));
        void'($value$plusargs("pin_first=%d", pin_first));
        void'($value$plusargs("pin_last=%d", pin_last));
        void'($value$plusargs("swing_only=%d", swing_only));
        void'($value$plusargs("offsets=%d", offsets));
        void'($value$plusargs("offset_low_mv=%f", offset_low_mv));
        void'($value$plusargs("offset_high_mv=%f", offset_high_mv));
        void'($value$plusargs("rate_mbps=%f", rate_mbps));
        void'($value$plusargs("swing_dbm=%f", swing_dbm));

        if (offsets > 0) begin
            // Calibration over swept offsets, read at the held code
            for (int index = 0; index < offsets; index++) begin
                extra_offset_mv = offsets == 1 ? offset_low_mv
                                : offset_low_mv + (offset_high_mv - offset_low_mv) * index / (offsets - 1);
                $display("offset %.4f", extra_offset_mv);
                calibrate();
            end
        end else begin
            swing_burst(swing_dbm);
            if (swing_only == 0) begin
                calibrate();
                for (int power = pin_first; power <= pin_last; power++) begin
                    swing_burst(real'(power));
                    forced = 1'b0;
                    pattern(real'(power));
                end
            end
        end
        $display("finished");
        $finish;
    end

endmodule
