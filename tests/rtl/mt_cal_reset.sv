// Reset test of mt_cal: unknown inputs around reset must never reach an output.

`timescale 1ns / 1ps

module mt_cal_reset;

    logic       clk;
    logic       rst_n;
    logic       bias_ok;
    logic       slicer;
    logic [1:0] level;
    logic       mute;
    logic       done;
    logic       tie;
    logic [5:0] code;
    logic       round;
    logic [5:0] ratio;
    logic       ratio_round;

    int unknown_outputs = 0;
    int wrong_reset_values = 0;
    int calibrations = 0;
    int samples = 0;
    bit clock_running = 1'b0;
    bit in_reset = 1'b0;
    string phase = "power-up";

    mt_cal dut (
        .clk, .rst_n, .bias_ok, .slicer, .level,
        .mute, .done, .tie, .code, .round, .ratio, .ratio_round
    );

    always begin
        #10;
        if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Slicer from an amplifier offset of 21.3 LSB and, once tie is low, a junction
    // offset of 40.6 ratio steps at 0.3 LSB a step, while the chain is biased
    logic slicer_from_code;
    assign slicer_from_code = (real'(code) - (round ? 0.5 : 0.0) - 21.3
                               + (tie === 1'b1 ? 0.0 : 0.3 * (real'(ratio) - (ratio_round ? 0.5 : 0.0) - 40.6))) > 0.0;

    // Output checks every nanosecond once reset has been asserted
    task automatic check_unknown(input logic [5:0] value, input string name);
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown %s = %b at %0t ns (%s)", name, value, $time, phase);
        end
    endtask

    task automatic check_reset_value(input bit ok, input string name);
        if (!ok) begin
            wrong_reset_values++;
            if (wrong_reset_values <= 20)
                $display("%s not at its reset value at %0t ns (%s)", name, $time, phase);
        end
    endtask

    initial begin
        #2;
        forever begin
            check_unknown({5'b0, mute}, "mute");
            check_unknown({5'b0, done}, "done");
            check_unknown({5'b0, tie}, "tie");
            check_unknown(code, "code");
            check_unknown({5'b0, round}, "round");
            check_unknown(ratio, "ratio");
            check_unknown({5'b0, ratio_round}, "ratio_round");
            if (in_reset) begin
                check_reset_value(mute === 1'b1, "mute");
                check_reset_value(done === 1'b0, "done");
                check_reset_value(code === 6'b100000, "code");
                check_reset_value(round === 1'b1, "round");
                check_reset_value(tie === 1'b1, "tie");
                check_reset_value(ratio === 6'b100000, "ratio");
                check_reset_value(ratio_round === 1'b1, "ratio_round");
            end
            samples++;
            #1;
        end
    end

    task automatic all_inputs_unknown;
        bias_ok = 1'bx;
        slicer  = 1'bx;
        level   = 2'bxx;
    endtask

    task automatic follow_chain(input logic [1:0] strap);
        bias_ok = 1'b1;
        level   = strap;
        force slicer = slicer_from_code;
    endtask

    // Reset falls asynchronously; the reset values are checked from 1 ns later
    task automatic assert_reset(input real after_ns);
        #(after_ns) rst_n = 1'b0;
        release slicer;
        all_inputs_unknown();
        #1 in_reset = 1'b1;
    endtask

    task automatic release_reset;
        @(negedge clk);
        in_reset = 1'b0;
        rst_n = 1'b1;
    endtask

    task automatic run_to_done;
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
        if (done === 1'b1) calibrations++;
        else $display("done not reached within 100 cycles (%s)", phase);
        repeat (4) @(posedge clk);
    endtask

    initial begin
        // Power-up: clock, reset and every input unknown
        clk = 1'bx;
        rst_n = 1'bx;
        all_inputs_unknown();
        #1 rst_n = 1'b0;
        #1 in_reset = 1'b1;
        #60;

        // Clock edges through x while reset is held
        phase = "clock through x in reset";
        repeat (4) begin
            #7 clk = 1'b0;
            #7 clk = 1'bx;
            #7 clk = 1'b1;
            #7 clk = 1'bx;
        end
        clk = 1'b0;
        clock_running = 1'b1;
        phase = "clock running, inputs unknown in reset";
        repeat (6) @(posedge clk);

        // Release with unknown inputs for the synchroniser's two cycles
        phase = "release, inputs unknown in the synchroniser";
        release_reset();
        @(posedge clk);
        @(negedge clk) follow_chain(2'd1);
        phase = "calibration after release";
        run_to_done();

        // Release with bias_ok low and an unbiased slicer for 8 cycles
        phase = "reset after done, inputs unknown";
        assert_reset(3.0);
        repeat (5) @(posedge clk);
        phase = "release, bias low, slicer unknown";
        bias_ok = 1'b0;
        level = 2'd2;
        release_reset();
        repeat (8) @(posedge clk);
        @(negedge clk) follow_chain(2'd2);
        phase = "calibration after late bias";
        run_to_done();

        // Third calibration, cut short by the next reset
        phase = "reset after done";
        assert_reset(7.0);
        repeat (3) @(posedge clk);
        phase = "calibration after third release";
        release_reset();
        follow_chain(2'd3);
        repeat (12) @(posedge clk);

        // Reset in the middle of a search, clock stopped at x
        phase = "reset during search, clock unknown";
        assert_reset(4.0);
        clock_running = 1'b0;
        clk = 1'bx;
        #45;
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (3) @(posedge clk);

        phase = "calibration after fourth release";
        release_reset();
        @(posedge clk);
        @(negedge clk) follow_chain(2'd0);
        run_to_done();

        // Reset in the ratio search, with tie low and the ratio moving
        phase = "calibration cut short in the ratio search";
        assert_reset(5.0);
        repeat (3) @(posedge clk);
        release_reset();
        follow_chain(2'd1);
        repeat (30) @(posedge clk);
        phase = "reset during the ratio search";
        if (tie !== 1'b0 || done !== 1'b0) $fatal(1, "the ratio search is not under way after 30 cycles");
        assert_reset(2.0);
        repeat (4) @(posedge clk);

        phase = "calibration after fifth release";
        release_reset();
        follow_chain(2'd1);
        run_to_done();

        $display("samples = %0d", samples);
        $display("calibrations = %0d", calibrations);
        $display("wrong_reset_values = %0d", wrong_reset_values);
        if (calibrations != 4) $fatal(1, "reset test incomplete: %0d of 4 calibrations ended", calibrations);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
