// ------------------------------------------------------------------------------
// manor_cal_tb.sv    Self-checking testbench of the band search
// ------------------------------------------------------------------------------

`include "manor_ports.svh"

`timescale 1ns / 1fs

module manor_cal_tb;

    localparam real REF_PERIOD  = 25.0;
    localparam real NORMAL_SPAN = 6400.0;
    localparam real TEST_SPAN   = 100.0;

    // VCO stand-in tables
    localparam int EXACT_NORMAL = 0;
    localparam int EXACT_TEST   = 1;
    localparam int TANK         = 2;

    logic        ref_clk = 1'b0;
    logic        en      = 1'b1;
    logic        test    = 1'b0;
    logic        amp_en  = 1'b0;
    logic [10:0] target  = 11'd950;
    logic        div64   = 1'b0;
    logic        amp_done = 1'b0;
    logic [5:0]  band;
    logic        park;
    logic        done;
    logic        gate;
    logic        amp_start;

    int failures        = 0;
    int checks          = 0;
    int unknown_outputs = 0;
    int table_kind      = EXACT_NORMAL;

    // Count added to every normal window once amp_done is high, as the new
    // tail current pulls the tank, and a carrier that stops altogether
    int   pull    = 0;
    logic stopped = 1'b0;

    manor_cal dut (`MANOR_CAL_PORTS);

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------------
    // VCO stand-in
    // ------------------------------------------------------------------------------

    // Tank of the budget: 0.25 nH a side, 1.279 pF a side at code 0, 0.604 pF switched
    function automatic real tank_hz(input int code);
        real side;
        side = 1.279e-12 - code * 0.604e-12 / 63.0;
        return 1.0 / (2.0 * 3.141592653589793 * $sqrt(0.25e-9 * side));
    endfunction

    // Exact tables put a whole number of div64 periods in a window, so the count
    // is known whatever the phase. The normal table rises strictly, the test
    // table in steps of several codes.
    function automatic int exact_count(input int code, input int kind);
        if (kind == EXACT_TEST)
            return $rtoi(tank_hz(code) * TEST_SPAN * 1e-9 / 64.0);
        return $rtoi(tank_hz(code) / 10e6 + 0.5);
    endfunction

    function automatic real div64_period(input int code);
        case (table_kind)
            EXACT_NORMAL: return NORMAL_SPAN / (exact_count(code, EXACT_NORMAL) + (amp_done ? pull : 0));
            EXACT_TEST:   return TEST_SPAN / exact_count(code, EXACT_TEST);
            default:      return 64.0e9 / tank_hz(code);
        endcase
    endfunction

    initial begin
        #3.7;
        forever begin
            wait (!stopped);
            #(div64_period(band) / 2) div64 = ~div64;
        end
    end

    // ------------------------------------------------------------------------------
    // Checks and monitors
    // ------------------------------------------------------------------------------

    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    // Flops power up unknown, so checking starts at the first reset
    logic reset_seen = 1'b0;

    always @(negedge en)
        reset_seen = 1'b1;

    always @(band or park or done or gate or amp_start or posedge ref_clk)
        if (reset_seen && ((^{band, park, done, gate, amp_start}) === 1'bx)) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output band=%b park=%b done=%b gate=%b amp_start=%b",
                     $realtime, band, park, done, gate, amp_start);
        end

    int  windows;
    int  window_code [0:15];
    real window_start[0:15];
    real en_time;
    real done_time;

    always @(posedge en) begin
        windows  = 0;
        en_time  = $realtime;
    end

    always @(posedge gate) begin
        if (windows < 16) begin
            window_code[windows]  = band;
            window_start[windows] = $realtime;
        end
        windows++;
    end

    always @(negedge gate)
        if (en)
            check(($realtime - window_start[windows - 1]) == REF_PERIOD * (dut.test_mode ? 4 : 256),
                  $sformatf("window %0d lasted %0.3f ns", windows - 1,
                            $realtime - window_start[windows - 1]));

    always @(posedge done)
        done_time = $realtime;

    // ------------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------------

    int expected_codes[0:6];
    int expected_windows;
    int expected_final;
    int last_value;
    int previous_value;
    int moves_up   = 0;
    int moves_down = 0;

    // With a recount to come the search never gives code 0 a window of its own
    task automatic reference_search(input int goal, input logic mode, input int kind, input logic recount = 1'b0);
        int code, value, shift;
        int kept_code, kept_value, cleared_code, cleared_value;
        logic kept_valid, cleared_valid;

        shift = mode ? 6 : 0;
        code = 0;
        kept_valid = 0;
        cleared_valid = 0;
        expected_windows = 0;
        last_value = 0;
        previous_value = 0;
        for (int k = 5; k >= -1; k--) begin
            int tried;
            if (k < 0 && (kept_valid || recount)) break;
            tried = (k < 0) ? 0 : code | (1 << k);
            expected_codes[expected_windows++] = tried;
            value = stopped ? 0 : exact_count(tried, kind) << shift;
            previous_value = last_value;
            last_value     = value;
            if (value <= goal) begin
                code = tried;
                kept_code = tried;
                kept_value = value;
                kept_valid = 1;
            end else begin
                cleared_code = tried;
                cleared_value = value;
                cleared_valid = 1;
            end
        end

        if (!cleared_valid)
            expected_final = kept_code;
        else if (!kept_valid)
            expected_final = cleared_code;
        else if (cleared_value - goal < goal - kept_value)
            expected_final = cleared_code;
        else
            expected_final = kept_code;
    endtask

    // Recount rule: round((goal - count) / step) codes from the landing code,
    // staying on a tie and at either end, and nowhere for a step of 0
    function automatic int recount_code(input int landing, input int goal, input int count, input int step);
        int code, offset;
        code   = landing;
        offset = goal - count;
        while (step > 0 && 2 * offset > step && code < 63) begin
            code++;
            offset -= step;
        end
        while (step > 0 && 2 * offset < -step && code > 0) begin
            code--;
            offset += step;
        end
        return code;
    endfunction

    // Nearest code by count, lower code on a tie, for the strictly rising table
    function automatic int nearest_code(input int goal, input int kind);
        int best;
        best = 0;
        for (int code = 1; code < 64; code++) begin
            int distance, best_distance;
            distance      = exact_count(code, kind) - goal;
            best_distance = exact_count(best, kind) - goal;
            if ((distance < 0 ? -distance : distance) < (best_distance < 0 ? -best_distance : best_distance))
                best = code;
        end
        return best;
    endfunction

    // ------------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------------

    task automatic disable_logic();
        en = 1'b0;
        #1;
        check(band == 6'd32 && park && !done && !gate && !amp_start,
              $sformatf("reset state band=%0d park=%b done=%b gate=%b amp_start=%b", band, park, done,
                        gate, amp_start));
        check(dut.count == 0, $sformatf("div64 counter holds %0d in reset", dut.count));
        amp_done = 1'b0;
    endtask

    task automatic start(input int goal, input logic mode, input int kind);
        disable_logic();
        table_kind = kind;
        target = goal[10:0];
        test = mode;
        #(40.0 + 7.3);
        en = 1'b1;
    endtask

    task automatic wait_done(input logic mode);
        fork
            wait (done);
            #(mode ? 3000.0 : 50000.0);
        join_any
        disable fork;
        check(done, "calibration did not finish");
    endtask

    task automatic check_result(input int goal, input logic mode, input int kind, input string name);
        real limit, floor_time;
        reference_search(goal, mode, kind);
        check(windows == expected_windows,
              $sformatf("%s: %0d windows, expected %0d", name, windows, expected_windows));
        for (int i = 0; i < expected_windows && i < windows; i++)
            check(window_code[i] == expected_codes[i],
                  $sformatf("%s: window %0d at code %0d, expected %0d", name, i,
                            window_code[i], expected_codes[i]));
        check(band == expected_final,
              $sformatf("%s: final code %0d, expected %0d", name, band, expected_final));
        check(done && !park, $sformatf("%s: done=%b park=%b", name, done, park));

        // Decision pitch and total time
        for (int i = 1; i < windows && i < 16; i++)
            check(window_start[i] - window_start[i - 1] == REF_PERIOD * (mode ? 11 : 263),
                  $sformatf("%s: window %0d started %0.3f ns after the previous", name, i,
                            window_start[i] - window_start[i - 1]));
        if (mode) begin
            floor_time = (expected_windows == 7) ? 1.9 : 1.65;
            limit      = (expected_windows == 7) ? 2.0 : 1.75;
        end else begin
            floor_time = (expected_windows == 7) ? 45.8 : 39.3;
            limit      = (expected_windows == 7) ? 46.3 : 39.8;
        end
        check((done_time - en_time) / 1000.0 >= floor_time && (done_time - en_time) / 1000.0 <= limit,
              $sformatf("%s: calibration took %0.3f us", name, (done_time - en_time) / 1000.0));

        // band and done hold
        repeat (20) @(posedge ref_clk);
        check(band == expected_final && done && !park, $sformatf("%s: result did not hold", name));
        $display("%-28s target %4d test %b  codes %0d..  final %2d  windows %0d  %0.3f us",
                 name, goal, mode, window_code[0], band, windows, (done_time - en_time) / 1000.0);
    endtask

    task automatic run_case(input int goal, input logic mode, input int kind, input string name);
        start(goal, mode, kind);
        wait_done(mode);
        check_result(goal, mode, kind, name);
    endtask

    // Decisions against floor and ceil of the ideal count, for frequencies that
    // do not divide the window
    task automatic run_tank_case(input int goal, input logic mode, input string name);
        real span, ideal;
        int  shift, best;
        start(goal, mode, TANK);
        wait_done(mode);
        span  = mode ? TEST_SPAN : NORMAL_SPAN;
        shift = mode ? 6 : 0;
        check(windows >= 6, $sformatf("%s: %0d windows", name, windows));
        for (int i = 0; i < 5 && i < windows - 1; i++) begin
            int   bit_index;
            logic kept;
            bit_index = 5 - i;
            kept  = window_code[i + 1][bit_index];
            ideal = tank_hz(window_code[i]) * span * 1e-9 / 64.0;
            if (kept)
                check(($rtoi(ideal) << shift) <= goal,
                      $sformatf("%s: kept code %0d with ideal count %0.2f", name, window_code[i], ideal));
            else
                check(($rtoi(ideal + 0.999999) << shift) > goal,
                      $sformatf("%s: cleared code %0d with ideal count %0.2f", name, window_code[i], ideal));
            if (i > 0)
                check((window_code[i] & ((1 << (bit_index + 1)) - 1)) == (1 << bit_index),
                      $sformatf("%s: window %0d at code %0d is off the search order", name, i, window_code[i]));
        end
        // A 4-cycle window resolves 640 MHz, so only the normal window is held to the nearest code
        best = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(tank_hz(code) / 10e6 - goal) < $abs(tank_hz(best) / 10e6 - goal))
                best = code;
        if (!mode)
            check(band >= best - 1 && band <= best + 1,
                  $sformatf("%s: final code %0d, nearest %0d", name, band, best));
        check(done && !park, $sformatf("%s: done=%b park=%b", name, done, park));
        $display("%-28s target %4d test %b  final %2d  nearest %2d", name, goal, mode, band, best);
    endtask

    // Band search as today, then the handshake: amp_start rises with the
    // final band and park and done hold until amp_done. In test mode done
    // follows amp_done by one reference cycle. In normal mode the landing
    // code is counted once more 5 cycles after amp_done, and done follows
    // the recount's close by 4 cycles and one for each code moved.
    task automatic amplitude_case(input int goal, input logic mode, input string name);
        real started, finished, closed;
        int  landing, step, count, moved;
        reference_search(goal, mode, table_kind, !mode);
        landing = expected_final;
        fork
            wait (amp_start);
            #(mode ? 3000.0 : 50000.0);
        join_any
        disable fork;
        check(amp_start, $sformatf("%s: amp_start never rose", name));
        started = $realtime;
        check(band == expected_final && park && !done,
              $sformatf("%s: at amp_start band=%0d park=%b done=%b", name, band, park, done));
        check(windows == expected_windows, $sformatf("%s: %0d windows, expected %0d", name, windows,
                                                     expected_windows));
        repeat (30) @(posedge ref_clk);
        check(park && !done && amp_start, $sformatf("%s: park=%b done=%b before amp_done", name, park, done));
        #2 amp_done = 1'b1;
        finished = $realtime;
        if (mode) begin
            @(posedge ref_clk);
            #1;
            check(done && !park && band == expected_final,
                  $sformatf("%s: one cycle after amp_done done=%b park=%b band=%0d", name, done, park, band));
        end else begin
            @(posedge gate);
            check(band == landing && $realtime - finished == 5 * REF_PERIOD - 2.0,
                  $sformatf("%s: recount at code %0d, %0.3f ns after amp_done", name, band,
                            $realtime - finished));
            @(negedge gate);
            closed = $realtime;
            wait_done(1'b0);
            step  = last_value > previous_value ? last_value - previous_value : previous_value - last_value;
            count = stopped ? 0 : exact_count(landing, table_kind) + pull;
            expected_final = recount_code(landing, goal, count, step);
            moved = expected_final > landing ? expected_final - landing : landing - expected_final;
            check(windows == expected_windows + 1,
                  $sformatf("%s: %0d windows, expected %0d", name, windows, expected_windows + 1));
            check(done && !park && band == expected_final,
                  $sformatf("%s: after the recount done=%b park=%b band=%0d, the rule gives %0d", name, done,
                            park, band, expected_final));
            check(done_time - closed == (4 + moved) * REF_PERIOD,
                  $sformatf("%s: done %0.1f ns after the recount closed, %0d codes moved", name,
                            done_time - closed, moved));
            if (expected_final > landing) moves_up++;
            if (expected_final < landing) moves_down++;
        end
        repeat (5) @(posedge ref_clk);
        check(done && !park && amp_start && band == expected_final,
              $sformatf("%s: result did not hold", name));
        $display("%-28s target %4d  landing %2d  final %2d  amp_start after %0.3f us, done %0.1f ns after amp_done",
                 name, goal, landing, band, (started - en_time) / 1000.0, done_time - finished);
    endtask

    // ------------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------------

    int spec_targets[0:5] = '{950, 990, 1036, 1060, 1140, 1180};
    int pulls        [0:7] = '{  60,  -60,   9,  -9,    0,  -4,  200, -200};
    int pull_targets [0:7] = '{1036, 1036, 990, 1140, 1060, 500,  500, 2000};

    initial begin
        int tie_normal, tie_test, code;

        $timeformat(-9, 3, " ns", 0);

        // Reset from time zero
        #0.1;
        en = 1'b0;
        #0.1;
        check(band == 6'd32 && park && !done && !gate, "state after the first reset");
        #100;

        // Normal mode, targets of the specification
        for (int i = 0; i < 6; i++) begin
            int goal;
            goal = spec_targets[i];
            run_case(goal, 1'b0, EXACT_NORMAL, $sformatf("normal %0d", goal));
            check(band == nearest_code(goal, EXACT_NORMAL),
                  $sformatf("normal %0d: code %0d, nearest by count %0d", goal, band,
                            nearest_code(goal, EXACT_NORMAL)));
        end

        // Equal count keeps the code, seen in the codes tried after it
        run_case(exact_count(40, EXACT_NORMAL), 1'b0, EXACT_NORMAL, "normal count equal");
        check(band == 40 && window_code[3] == 44, "equal count did not keep its bit");

        // Tie between two codes
        code = 20;
        while ((exact_count(code + 1, EXACT_NORMAL) - exact_count(code, EXACT_NORMAL)) % 2 != 0)
            code++;
        tie_normal = (exact_count(code, EXACT_NORMAL) + exact_count(code + 1, EXACT_NORMAL)) / 2;
        run_case(tie_normal, 1'b0, EXACT_NORMAL, "normal tie");
        check(band == code, $sformatf("tie picked %0d, lower code is %0d", band, code));

        // Outside the band
        run_case(500, 1'b0, EXACT_NORMAL, "normal below band");
        check(band == 0, "target below band did not end at code 0");
        run_case(0, 1'b0, EXACT_NORMAL, "normal target 0");
        check(band == 0, "target 0 did not end at code 0");
        run_case(2000, 1'b0, EXACT_NORMAL, "normal above band");
        check(band == 63, "target above band did not end at code 63");
        run_case(2047, 1'b0, EXACT_NORMAL, "normal target 2047");
        check(band == 63, "target 2047 did not end at code 63");
        run_case(exact_count(0, EXACT_NORMAL) + 1, 1'b0, EXACT_NORMAL, "normal between 0 and 1");

        // Test mode
        for (int i = 0; i < 6; i++)
            run_case(spec_targets[i], 1'b1, EXACT_TEST, $sformatf("test %0d", spec_targets[i]));
        code = 0;
        while (exact_count(code + 1, EXACT_TEST) == exact_count(code, EXACT_TEST))
            code++;
        tie_test = (exact_count(code, EXACT_TEST) + exact_count(code + 1, EXACT_TEST)) * 32;
        run_case(tie_test, 1'b1, EXACT_TEST, "test tie");
        run_case(100, 1'b1, EXACT_TEST, "test below band");
        check(band == 0, "test mode target below band did not end at code 0");
        run_case(2047, 1'b1, EXACT_TEST, "test above band");
        check(band == 63, "test mode target above band did not end at code 63");

        // Two decisions soon after en, as in the whole-circuit run
        run_case(1036, 1'b1, EXACT_TEST, "test early decisions");
        check(window_start[2] - en_time <= 710.0,
              $sformatf("second decision taken %0.3f ns after en", window_start[2] - en_time));

        // Free-running tank frequency
        for (int i = 0; i < 6; i++) begin
            run_tank_case(spec_targets[i], 1'b1, "tank test");
            run_tank_case(spec_targets[i], 1'b0, "tank normal");
        end

        // en dropped inside the third window, then raised with a new target
        start(1180, 1'b0, EXACT_NORMAL);
        wait (windows == 3);
        #(REF_PERIOD * 100);
        check(dut.count > 0, "counter idle inside a window");
        disable_logic();
        #200;
        target = 11'd990;
        #10;
        en = 1'b1;
        wait (windows == 1);
        @(negedge gate);
        repeat (3) @(posedge ref_clk);
        #1;
        check(dut.captured == exact_count(32, EXACT_NORMAL),
              $sformatf("first count after restart %0d, expected %0d", dut.captured,
                        exact_count(32, EXACT_NORMAL)));
        wait_done(1'b0);
        check_result(990, 1'b0, EXACT_NORMAL, "restart after en drop");

        // Short en pulses
        start(1060, 1'b1, EXACT_TEST);
        #60;
        en = 1'b0;
        #3;
        en = 1'b1;
        #30;
        en = 1'b0;
        #2;
        en = 1'b1;
        wait_done(1'b1);
        check_result(1060, 1'b1, EXACT_TEST, "short en pulses");

        // Target and test changed mid-search follow the sampled values
        start(1140, 1'b0, EXACT_NORMAL);
        wait (windows == 2);
        target = 11'd950;
        test   = 1'b1;
        wait_done(1'b0);
        check_result(1140, 1'b0, EXACT_NORMAL, "target changed mid-search");

        start(950, 1'b1, EXACT_TEST);
        wait (windows == 2);
        target = 11'd1180;
        test   = 1'b0;
        wait_done(1'b1);
        check_result(950, 1'b1, EXACT_TEST, "test changed mid-search");

        // Amplitude mode: the band search is the same, then park and done wait
        // for amp_done, which the stand-in raises 30 cycles after amp_start
        for (int i = 0; i < 3; i++) begin
            amp_en = 1'b1;
            start(spec_targets[2 * i], 1'b0, EXACT_NORMAL);
            // amp_en is sampled with test and target, so a change after the
            // first window is not seen
            if (i == 1) begin
                wait (windows == 1);
                amp_en = 1'b0;
            end
            amplitude_case(spec_targets[2 * i], 1'b0, $sformatf("amplitude %0d", spec_targets[2 * i]));
        end
        amp_en = 1'b1;
        start(1060, 1'b1, EXACT_TEST);
        amplitude_case(1060, 1'b1, "amplitude test mode");

        // Recount pulls of several steps each way, none, and up to either end
        foreach (pulls[i]) begin
            pull = pulls[i];
            start(pull_targets[i], 1'b0, EXACT_NORMAL);
            amplitude_case(pull_targets[i], 1'b0, $sformatf("recount pull %0d", pull));
        end
        pull = 0;
        check(moves_up >= 2 && moves_down >= 2,
              $sformatf("the recount moved up %0d times and down %0d times", moves_up, moves_down));
        check(band == 63, $sformatf("a pull down above the band ended at code %0d", band));

        // div64 stopped reads a step of 0, which leaves code 63 alone
        stopped = 1'b1;
        start(1060, 1'b0, EXACT_NORMAL);
        amplitude_case(1060, 1'b0, "recount with div64 stopped");
        check(band == 63, $sformatf("div64 stopped ended at code %0d", band));
        stopped = 1'b0;

        // amp_en low after an amplitude run gives today's search
        amp_en = 1'b0;
        run_case(990, 1'b0, EXACT_NORMAL, "normal after amplitude");
        check(!amp_start, "amp_start raised with amp_en low");

        // en dropped while waiting for amp_done
        amp_en = 1'b1;
        start(1140, 1'b1, EXACT_TEST);
        wait (amp_start);
        repeat (5) @(posedge ref_clk);
        disable_logic();
        amp_en = 1'b0;

        // Stopped carrier keeps the logic defined
        disable_logic();
        #500;
        check(!((^{band, park, done, gate}) === 1'bx), "unknown output with en low");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
