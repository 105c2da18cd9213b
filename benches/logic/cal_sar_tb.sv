// Calibration logic testbench
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real STEP_MV = 40.0 / 63.0;
    localparam real BOOST_SHIFT_MV = 1.5;
    localparam int CASES = 256;

    logic clk = 1'b0;
    logic rst_n;
    logic en_sw = 1'b1;
    logic sign;
    logic [5:0] trim;
    logic cal, az, boost, sw_en, done;

    real offset_mv;
    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;
    int seed = 20261220;

    cal_sar dut (.*);

    always #125 clk = ~clk;

    // Residual at the op-amp input and its sign at the comparator
    // The offset moves with the bias level, so a code found at the other bias misses.
    function automatic real residual_mv(input real offset, input logic [5:0] code, input logic level);
        return offset + (level ? BOOST_SHIFT_MV : 0.0) + (2.0 * code - 63.0) * STEP_MV / 2.0;
    endfunction

    assign sign = residual_mv(offset_mv, trim, boost) > 0.0;

    // Count unknown outputs
    task automatic check_known(input string when);
        if ((^{trim, cal, az, boost, sw_en, done}) === 1'bx) begin
            $display("unknown output %s: trim=%b cal=%b az=%b boost=%b sw_en=%b done=%b", when, trim, cal, az, boost, sw_en, done);
            unknown_outputs++;
        end
    endtask

    // Run one calibration and judge the code it found
    task automatic run_case(input real offset, input logic enable);
        int cycles;
        int az_pulses;
        logic [5:0] code;
        logic ok;

        offset_mv = offset;
        en_sw = enable;
        rst_n = 1'b0;
        #1;
        check_known("in reset");
        ok = trim == 6'd32 && !cal && !az && !boost && !sw_en && !done;

        // Hold reset for three clock cycles, as the synchroniser needs two
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        search(enable, 27, ok);

        // Hold the code after done
        code = trim;
        repeat (4) @(posedge clk);
        #1;
        check_known("after done");
        if (trim != code || !done || boost !== enable) ok = 1'b0;

        judge(ok, "reset", offset);
    endtask

    // Follow one search to done and judge its code at the bias it ended at
    task automatic search(input logic level, input int expected_cycles, inout logic ok);
        int cycles;
        int az_pulses;
        logic search_level;

        cycles = 0;
        az_pulses = 0;
        search_level = 1'bx;
        while (!done && cycles < 64) begin
            @(posedge clk);
            #1;
            cycles++;
            check_known("in calibration");
            if (az) az_pulses++;
            if (!done && cycles > 1 && !cal) ok = 1'b0;
            if (sw_en && !done) ok = 1'b0;

            // The bias holds from the first cycle of the search to done
            if (cycles == 2) search_level = boost;
            if (cycles > 2 && boost !== search_level) ok = 1'b0;
        end
        if (!done || cycles != expected_cycles || az_pulses != 6) ok = 1'b0;
        if (boost !== level || search_level !== level) ok = 1'b0;
        if (cal || az || sw_en !== (level & en_sw)) ok = 1'b0;
        check_code(ok);
    endtask

    // Demand the SAR result: residual not above zero, next code above zero
    task automatic check_code(inout logic ok);
        if (residual_mv(offset_mv, trim, boost) > 0.0 && trim != 6'd0) ok = 1'b0;
        if (trim != 6'd63 && residual_mv(offset_mv, trim + 6'd1, boost) <= 0.0) ok = 1'b0;
    endtask

    // Count one case
    task automatic judge(input logic ok, input string kind, input real offset);
        cases++;
        if (!ok) begin
            failures++;
            $display("case %0d (%s) failed: offset %f mV, code %0d, boost %b, done %b, sw_en %b",
                     cases, kind, offset, trim, boost, done, sw_en);
        end
    endtask

    // Wait for done to fall, with sw_en held low, within a number of cycles
    task automatic wait_for_search(input int limit, inout logic ok);
        int cycles;
        cycles = 0;
        while (done && cycles < limit) begin
            @(posedge clk);
            #1;
            cycles++;
            if (sw_en) ok = 1'b0;
        end
        if (done) ok = 1'b0;
    endtask

    // en_sw rises after done: boost rises, a second search runs, then sw_en
    task automatic run_rise_after_done(input real offset);
        logic ok;
        ok = 1'b1;
        run_case(offset, 1'b0);
        if (boost || sw_en) ok = 1'b0;
        @(negedge clk);
        en_sw = 1'b1;

        // done drops within the synchroniser's delay, then the search runs
        wait_for_search(3, ok);
        search(1'b1, 27, ok);
        judge(ok, "en_sw rise after done", offset);
    endtask

    // en_sw falls while tracking: sw_en falls at once, boost after it, no search
    task automatic run_fall_while_tracking(input real offset);
        logic ok;
        logic [5:0] code;
        ok = 1'b1;
        run_case(offset, 1'b1);
        if (!sw_en || !boost) ok = 1'b0;
        code = trim;
        @(posedge clk);
        #30;
        en_sw = 1'b0;
        #1;
        if (sw_en !== 1'b0 || !boost) ok = 1'b0;
        repeat (4) begin
            @(posedge clk);
            #1;
            check_known("after en_sw fell");
            if (sw_en || cal || !done || trim != code) ok = 1'b0;
        end
        if (boost !== 1'b0) ok = 1'b0;
        judge(ok, "en_sw fall while tracking", offset);
    endtask

    // en_sw toggles during a search: the bias holds, and follows en_sw after done
    task automatic run_toggle_in_search(input real offset, input logic start, input int toggles);
        logic ok;
        ok = 1'b1;
        offset_mv = offset;
        en_sw = start;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        fork
            search(start, 27, ok);
            begin
                repeat (toggles) begin
                    repeat (3) @(negedge clk);
                    #17;
                    en_sw = ~en_sw;
                end
            end
        join

        // After done the bias follows en_sw, with a new search if it rises
        if (en_sw && !start) begin
            wait_for_search(3, ok);
            search(1'b1, 27, ok);
        end else begin
            repeat (4) @(posedge clk);
            #1;
            check_known("after a search with en_sw toggling");
            if (boost !== (start & en_sw) || sw_en !== (start & en_sw) || cal || !done) ok = 1'b0;
        end
        judge(ok, "en_sw toggling in a search", offset);
    endtask

    initial begin
        real offset;

        // Assert reset at power-up, then check the outputs before the first clock
        rst_n = 1'b0;
        #1;
        check_known("at power-up");

        // Sweep offsets over and beyond the trim range
        for (int i = 0; i < CASES; i++) begin
            offset = ($urandom(seed) % 50001) / 1000.0 - 25.0;
            run_case(offset, i % 8 != 0);
        end

        // Hit the ends and the middle exactly
        run_case(0.0, 1'b1);
        run_case(20.0, 1'b1);
        run_case(-20.0, 1'b1);
        run_case(STEP_MV / 2.0, 1'b1);
        run_case(-STEP_MV / 2.0, 1'b0);

        // Change en_sw after done, while tracking and during a search
        for (int i = 0; i < 8; i++) begin
            offset = ($urandom(seed) % 36001) / 1000.0 - 18.0;
            run_rise_after_done(offset);
            run_fall_while_tracking(offset);
            run_toggle_in_search(offset, i % 2, 1 + i % 4);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
