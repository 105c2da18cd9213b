// Calibration logic testbench
`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real STEP_MV = 40.0 / 63.0;
    localparam real TRACK_WEIGHT = 1.4;
    localparam real BOOST_SHIFT_MV = 1.5;
    localparam int SEARCH_CYCLES = 27;
    localparam int DONE_LIMIT = 64;
    localparam int SYNC_CYCLES = 3;
    localparam int CASES = 256;

    logic clk = 1'b0;
    logic rst_n;
    logic en_sw = 1'b1;
    logic sign;
    logic [5:0] trim;
    logic cal, az, boost, sw_en, done;

    real offset_mv;
    logic [5:0] found [2];
    int failures = 0;
    int unknown_outputs = 0;
    int cases = 0;
    int seed = 20261220;

    cal_sar dut (.*);

    always #125 clk = ~clk;

    // Residual at the op-amp input and its sign at the comparator
    // The offset and a code's weight both move with the bias level, so a code found at the
    // other bias misses by a step or more over most of the range.
    function automatic real residual_mv(input real offset, input logic [5:0] code, input logic level);
        real step;
        step = level ? TRACK_WEIGHT * STEP_MV : STEP_MV;
        return offset + (level ? BOOST_SHIFT_MV : 0.0) + (2.0 * code - 63.0) * step / 2.0;
    endfunction

    assign sign = residual_mv(offset_mv, trim, boost) > 0.0;

    // Count unknown outputs
    task automatic check_known(input string when);
        if ((^{trim, cal, az, boost, sw_en, done}) === 1'bx) begin
            $display("unknown output %s: trim=%b cal=%b az=%b boost=%b sw_en=%b done=%b", when, trim, cal, az, boost, sw_en, done);
            unknown_outputs++;
        end
    endtask

    // Compare the outputs with their reset values
    function automatic logic at_reset();
        return trim === 6'd32 && cal === 1'b0 && az === 1'b0 && boost === 1'b0 && sw_en === 1'b0 && done === 1'b0;
    endfunction

    // Demand the SAR result at the bias in use: residual not above zero, next code above zero
    task automatic check_code(inout logic ok);
        if ((^{trim, boost}) === 1'bx) ok = 1'b0;
        else begin
            if (residual_mv(offset_mv, trim, boost) > 0.0 && trim != 6'd0) ok = 1'b0;
            if (trim != 6'd63 && residual_mv(offset_mv, trim + 6'd1, boost) <= 0.0) ok = 1'b0;
        end
    endtask

    // Count one case
    task automatic judge(input logic ok, input string kind, input real offset);
        cases++;
        if (!ok) begin
            failures++;
            $display("case %0d (%s) failed: offset %f mV, quiet code %0d, tracking code %0d, trim %0d, boost %b, done %b, sw_en %b",
                     cases, kind, offset, found[0], found[1], trim, boost, done, sw_en);
        end
    endtask

    // Hold reset for three clock cycles, as the synchroniser needs two, then release it
    task automatic reset(inout logic ok);
        rst_n = 1'b0;
        #1;
        check_known("in reset");
        if (!at_reset()) ok = 1'b0;
        repeat (3) begin
            @(negedge clk);
            check_known("in reset");
            if (!at_reset()) ok = 1'b0;
        end
        rst_n = 1'b1;
    endtask

    // Follow one search at one bias level and keep the code it ends with
    task automatic search(input logic level, input logic final_search, inout int cycle, inout logic ok);
        int az_pulses;
        logic last;

        az_pulses = 0;
        for (int i = 1; i <= SEARCH_CYCLES; i++) begin
            @(posedge clk);
            #1;
            cycle++;
            last = final_search && i == SEARCH_CYCLES;
            check_known("in calibration");
            if (az === 1'b1) az_pulses++;

            // The bias holds from the first cycle of the search to its end
            if (boost !== level) ok = 1'b0;

            // done rises on the last cycle of the second search only
            if (last) begin
                if (done !== 1'b1 || cal !== 1'b0 || az !== 1'b0 || sw_en !== (level & en_sw)) ok = 1'b0;
            end else begin
                if (done !== 1'b0 || cal !== 1'b1 || sw_en !== 1'b0) ok = 1'b0;
            end
        end

        if (az_pulses != 6) ok = 1'b0;
        if (final_search && cycle > DONE_LIMIT) ok = 1'b0;
        check_code(ok);
        found[level] = trim;
    endtask

    // Release reset and follow both searches to done, the level en_sw does not select first
    task automatic calibrate(inout logic ok);
        logic start;
        int cycle;

        start = en_sw;
        cycle = 0;
        found[0] = 6'bx;
        found[1] = 6'bx;
        search(!start, 1'b0, cycle, ok);
        search(start, 1'b1, cycle, ok);
    endtask

    // Set en_sw after done and follow the bias and its code, with no search
    // The code must match the bias on every cycle, so it loads on the edge that moves the bias.
    task automatic move_en_sw(input logic level, input int hold, inout logic ok);
        logic previous;
        int moved;

        previous = boost;
        en_sw = level;
        #1;
        if (sw_en !== (previous & level) || boost !== previous) ok = 1'b0;

        moved = boost === level ? 0 : -1;
        for (int i = 1; i <= hold; i++) begin
            @(posedge clk);
            #1;
            check_known("after done");
            if (done !== 1'b1 || cal !== 1'b0 || az !== 1'b0) ok = 1'b0;
            if (trim !== found[boost] || sw_en !== (boost & en_sw)) ok = 1'b0;
            if (moved < 0 && boost === level) moved = i;
            else if (moved >= 0 && boost !== level) ok = 1'b0;
        end

        if (moved < 0 || moved > SYNC_CYCLES) ok = 1'b0;
        check_code(ok);
    endtask

    // Calibrate, then visit the other level and come back
    task automatic run_case(input real offset, input logic enable);
        logic ok;
        ok = 1'b1;
        offset_mv = offset;
        en_sw = enable;
        reset(ok);
        calibrate(ok);
        move_en_sw(enable, 4, ok);
        move_en_sw(!enable, 5, ok);
        move_en_sw(enable, 5, ok);
        judge(ok, "reset", offset);
    endtask

    // en_sw rises after done: boost and the tracking code follow, then sw_en
    task automatic run_rise_after_done(input real offset);
        logic ok;
        ok = 1'b1;
        offset_mv = offset;
        en_sw = 1'b0;
        reset(ok);
        calibrate(ok);
        @(negedge clk);
        move_en_sw(1'b1, 8, ok);
        if (boost !== 1'b1 || sw_en !== 1'b1 || trim !== found[1]) ok = 1'b0;
        judge(ok, "en_sw rise after done", offset);
    endtask

    // en_sw falls while tracking: sw_en falls at once, boost and the quiescent code on a later clock
    task automatic run_fall_while_tracking(input real offset);
        logic ok;
        ok = 1'b1;
        offset_mv = offset;
        en_sw = 1'b1;
        reset(ok);
        calibrate(ok);
        if (sw_en !== 1'b1) ok = 1'b0;
        @(posedge clk);
        #30;
        move_en_sw(1'b0, 8, ok);
        if (boost !== 1'b0 || sw_en !== 1'b0 || trim !== found[0]) ok = 1'b0;
        judge(ok, "en_sw fall while tracking", offset);
    endtask

    // en_sw toggles after done at several phases of the clock
    task automatic run_toggle_after_done(input real offset, input logic start, input int toggles);
        logic ok;
        ok = 1'b1;
        offset_mv = offset;
        en_sw = start;
        reset(ok);
        calibrate(ok);
        for (int i = 0; i < toggles; i++) begin
            #(60 * (i % 4));
            move_en_sw(!en_sw, 4 + i % 3, ok);
        end
        judge(ok, "en_sw toggling after done", offset);
    endtask

    // en_sw toggles during both searches: each bias holds, and bias and code follow en_sw after done
    task automatic run_toggle_in_search(input real offset, input logic start, input int toggles, input int gap);
        logic ok;
        ok = 1'b1;
        offset_mv = offset;
        en_sw = start;
        reset(ok);
        fork
            calibrate(ok);
            begin
                repeat (toggles) begin
                    repeat (gap) @(negedge clk);
                    #17;
                    en_sw = ~en_sw;
                end
            end
        join
        move_en_sw(en_sw, 4, ok);
        move_en_sw(!en_sw, 5, ok);
        move_en_sw(!en_sw, 5, ok);
        judge(ok, "en_sw toggling in a search", offset);
    endtask

    initial begin
        real offset;
        logic ok;

        // Assert reset at power-up, then check the outputs before the first clock
        rst_n = 1'b0;
        #1;
        check_known("at power-up");
        ok = at_reset();
        judge(ok, "power-up", 0.0);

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

        // Change en_sw after done and while tracking
        for (int i = 0; i < 8; i++) begin
            offset = ($urandom(seed) % 36001) / 1000.0 - 18.0;
            run_rise_after_done(offset);
            run_fall_while_tracking(offset);
            run_toggle_after_done(offset, i % 2, 3 + i);
        end

        // Toggle en_sw during the searches, up to the last cycles before done
        for (int i = 0; i < 12; i++) begin
            offset = ($urandom(seed) % 36001) / 1000.0 - 18.0;
            run_toggle_in_search(offset, i % 2, 1 + i % 6, (50 - i) / (1 + i % 6));
        end

        // Toggle en_sw next to the change of search and next to done
        run_toggle_in_search(-6.0, 1'b0, 1, 26);
        run_toggle_in_search(6.0, 1'b1, 1, 27);
        run_toggle_in_search(3.0, 1'b0, 2, 26);
        run_toggle_in_search(-3.0, 1'b1, 1, 53);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
