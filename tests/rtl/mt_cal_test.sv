// Self-checking test of mt_cal against a slicer with a known offset, in LSB.

`timescale 1ns / 1ps

module mt_cal_test;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic [1:0] level = 2'd0;
    logic       mute;
    logic       done;
    logic [5:0] code;
    logic       round;

    real offset_lsb = 0.0;
    int  stuck = -1;
    int  failures = 0;
    logic slicer;

    mt_cal dut (
        .clk, .rst_n, .bias_ok, .slicer, .level,
        .mute, .done, .code, .round
    );

    always #10 clk = ~clk;

    // Chain model: a code step is one LSB, the rounding unit half an LSB toward data = 0
    real decision;
    always @* begin
        decision = real'(code) - (round ? 0.5 : 0.0) - offset_lsb;
        if (stuck >= 0) slicer = (stuck != 0);
        else            slicer = decision > 0.0;
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s (code %0d round %0b mute %0b done %0b at %0t)", what, code, round, mute, done, $time);
        end
    endtask

    task automatic wait_done(input real limit_ns, output real took_ns);
        real start;
        start = $realtime;
        while (!done && ($realtime - start) < limit_ns) @(posedge clk);
        took_ns = $realtime - start;
    endtask

    task automatic power_up(input real bias_delay_ns);
        rst_n   = 1'b0;
        bias_ok = 1'b0;
        #95;
        check(mute === 1'b1 && done === 1'b0 && code === 6'b100000 && round === 1'b1, "reset state");
        rst_n = 1'b1;
        fork
            begin
                #(bias_delay_ns);
                bias_ok = 1'b1;
            end
        join_none
    endtask

    function automatic int nearest(input real offset);
        int best;
        best = $rtoi(offset + 0.5);
        if (best < 0) best = 0;
        if (best > 63) best = 63;
        return best;
    endfunction

    // Clean searches
    task automatic clean_search(input real offset);
        real took;
        offset_lsb = offset;
        stuck = -1;
        level = 2'd0;
        power_up(0.0);
        wait_done(2000.0, took);
        check(done === 1'b1, $sformatf("done for offset %0.2f", offset));
        check(took <= 1000.0, $sformatf("done within 1 us for offset %0.2f (%0.0f ns)", offset, took));
        check(mute === 1'b0 && round === 1'b0, "mute and rounding unit released");
        check(code == nearest(offset), $sformatf("offset %0.2f gives code %0d, expected %0d", offset, code, nearest(offset)));
        check((real'(code) - offset) <= 0.5 && (offset - real'(code)) <= 0.5,
              $sformatf("residual within half an LSB for offset %0.2f", offset));
    endtask

    real took_ns;
    real offsets[6] = '{5.2, 17.7, 31.4, 32.6, 45.1, 58.9};

    initial begin
        foreach (offsets[i]) clean_search(offsets[i]);

        // bias_ok late: nothing moves before it, and the search still ends right
        offset_lsb = 20.3;
        power_up(190.0);
        repeat (8) @(posedge clk);
        check(code === 6'b100000 && mute === 1'b1, "code held while bias_ok is low");
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 20, $sformatf("late bias_ok search gives code %0d", code));
        check(took_ns <= 1000.0, $sformatf("late bias_ok done within 1 us (%0.0f ns)", took_ns));

        // Reset in the middle of a search restarts it with mute high
        offset_lsb = 40.2;
        power_up(0.0);
        repeat (20) @(posedge clk);
        check(done === 1'b0, "search under way");
        #3 rst_n = 1'b0;
        #1;
        check(mute === 1'b1 && done === 1'b0 && code === 6'b100000 && round === 1'b1, "reset during search");
        offset_lsb = 12.6;
        #50 rst_n = 1'b1;
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 13, $sformatf("search after mid-search reset gives code %0d", code));

        // Stuck slicer ends at a rail
        stuck = 1;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 0, $sformatf("slicer stuck high ends at code 0 (code %0d)", code));
        if (code == 0 || code == 63) $display("out of range: search ended at rail code %0d", code);
        stuck = 0;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 63, $sformatf("slicer stuck low ends at code 63 (code %0d)", code));
        if (code == 0 || code == 63) $display("out of range: search ended at rail code %0d", code);
        stuck = -1;

        // Threshold step lowers the code, toward data = 0, and saturates at 0
        offset_lsb = 30.1;
        level = 2'd3;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 24, $sformatf("level 3 moves code 30 to 24 (code %0d)", code));
        offset_lsb = 3.2;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 0, $sformatf("level 3 saturates code 3 at 0 (code %0d)", code));
        level = 2'd1;
        offset_lsb = 30.1;
        power_up(0.0);
        wait_done(2000.0, took_ns);
        check(done === 1'b1 && code == 28, $sformatf("level 1 moves code 30 to 28 (code %0d)", code));

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "mt_cal test failed");
        $finish;
    end

endmodule
