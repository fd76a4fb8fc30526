// Chain model with mt_cal around it; mtmeas.chain_model reads what it prints.

`timescale 1ns / 1ps

module mt_chain_bench;

    `include "mt_chain_params.svh"

    localparam real CLOCK_NS = 20.0;
    localparam real BIAS_DELAY_NS = 120.0;
    localparam real HOLD_SETTLE_NS = 40.0;

    // Run plan from plusargs
    int level = 3;
    int pin_first = -35;
    int pin_last = -15;
    int swing_only = 0;
    string plan = "";
    real rate_mbps = 622.0;
    real swing_dbm = -25.0;

    // Chain and logic
    logic carrier = 1'b0;
    real pin_dbm = -25.0;
    real amp_offset_mv = 0.0;
    real junction_offset_ln = 0.0;
    logic tie;
    logic [5:0] code;
    logic round;
    logic [5:0] ratio;
    logic ratio_round;
    real vin_mv;
    logic data;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bias_ok = 1'b0;
    logic mute, done;
    logic cal_tie;
    logic [5:0] cal_code;
    logic cal_round;
    logic [5:0] cal_ratio;
    logic cal_ratio_round;

    // Forced codes: mid code, the neutral ratio, inputs on the junctions
    localparam logic [5:0] NEUTRAL_RATIO = 6'(int'(RATIO_NEUTRAL_CODE));
    logic forced = 1'b1;
    logic [5:0] forced_code = 6'd32;
    logic [5:0] forced_ratio = NEUTRAL_RATIO;

    assign tie = forced ? 1'b0 : cal_tie;
    assign code = forced ? forced_code : cal_code;
    assign round = forced ? 1'b0 : cal_round;
    assign ratio = forced ? forced_ratio : cal_ratio;
    assign ratio_round = forced ? 1'b0 : cal_ratio_round;

    mt_chain chain (
        .carrier        (carrier),
        .pin_dbm        (pin_dbm),
        .amp_offset_mv  (amp_offset_mv),
        .junction_offset_ln(junction_offset_ln),
        .tie            (tie),
        .code           (code),
        .round          (round),
        .ratio          (ratio),
        .ratio_round    (ratio_round),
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
        .tie    (cal_tie),
        .code   (cal_code),
        .round  (cal_round),
        .ratio  (cal_ratio),
        .ratio_round(cal_ratio_round)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Data edges while a pattern runs
    logic recording = 1'b0;
    always @(data) if (recording) $display("edge %.4f %0d", $realtime, data);

    // Carrier off, on, off at mid code, as the swing testbench does
    task automatic swing_burst(real power_dbm);
        forced = 1'b1;
        forced_code = 6'd32;
        forced_ratio = NEUTRAL_RATIO;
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
        $display("calibrated done=%0d done_ns=%.1f code=%0d round=%0d ratio=%0d ratio_round=%0d tie=%0d vin_mv=%.4f",
                 done, $realtime - released, cal_code, cal_round, cal_ratio, cal_ratio_round, cal_tie, vin_mv);
    endtask

    // Codes held from elsewhere, read once the chain has settled
    task automatic hold(int held_code, int held_ratio);
        forced = 1'b1;
        carrier = 1'b0;
        forced_code = 6'(held_code);
        forced_ratio = 6'(held_ratio);
        #(HOLD_SETTLE_NS);
        $display("held code=%0d ratio=%0d vin_mv=%.4f", forced_code, forced_ratio, vin_mv);
    endtask

    // Plan lines: 0 AMP_MV JUNCTION_LN to calibrate, 1 AMP_MV JUNCTION_LN CODE RATIO to hold
    task automatic run_plan(string path);
        int file, mode, held_code, held_ratio, count;
        real amp_mv, junction_ln;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "no plan file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f %f %d %d\n", mode, amp_mv, junction_ln, held_code, held_ratio);
            if (count <= 0) break;
            if (count != 5 || mode < 0 || mode > 1) $fatal(1, "plan line not understood in %s", path);
            amp_offset_mv = amp_mv;
            junction_offset_ln = junction_ln;
            $display("offset %.4f %.6f", amp_offset_mv, junction_offset_ln);
            if (mode == 0) calibrate();
            else hold(held_code, held_ratio);
        end
        $fclose(file);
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
        void'($value$plusargs("plan=%s", plan));
        void'($value$plusargs("rate_mbps=%f", rate_mbps));
        void'($value$plusargs("swing_dbm=%f", swing_dbm));

        if (plan != "") begin
            run_plan(plan);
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
