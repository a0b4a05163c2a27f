// ------------------------------------------------------------------------------
// logic_tb.sv    Band and amplitude searches against the VCO model
// ------------------------------------------------------------------------------

`include "manor_ports.svh"

`timescale 1ns / 1fs

module logic_tb;

    localparam real REF_PERIOD = 25.0;
    localparam real COUNT_HZ   = 10.0e6;
    localparam int  MAX_WINDOWS = 8;

    // The recount window opens this many reference cycles after amp_done, and
    // done follows its close by this many plus one a code moved
    localparam int  RECOUNT_CYCLES = 5;
    localparam int  ADJUST_CYCLES  = 4;

    // The model parks the varactor at half of its supply, 1.2 V in model/typical.params
    localparam real PARKED = 0.6;

    logic        ref_clk = 1'b0;
    logic        en      = 1'b0;
    logic        test    = 1'b0;
    logic        amp_en  = 1'b0;
    logic [10:0] target  = 11'd0;
    logic        stop_low  = 1'b0;
    logic        stop_high = 1'b0;
    real         vtune   = PARKED;

    logic        vco_div64;
    logic        comparator;
    real         carrier_hz;
    real         swing;
    logic        div64;
    logic        above;
    logic [5:0]  band;
    logic [4:0]  amp;
    logic        park;
    logic        done;
    logic        gate;

    // The comparator can be held high or low in place of the model's
    logic        stuck = 1'b0;
    logic        stuck_level = 1'b0;

    assign div64 = stop_high ? 1'b1 : (stop_low ? 1'b0 : vco_div64);
    assign above = stuck ? stuck_level : comparator;

    manor_vco vco (.*, .div64 (vco_div64), .above (comparator));

    manor_logic dut (`MANOR_LOGIC_PORTS);

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    int failures = 0;
    int checks   = 0;
    int runs     = 0;
    int moves_up   = 0;
    int moves_down = 0;

    // A condition that is X or Z counts as a failure
    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Model's own figures
    // ------------------------------------------------------------------------------

    function automatic real counts_at(input int code, input int amplitude = 16);
        return vco.frequency(6'(code), PARKED, 5'(amplitude)) / COUNT_HZ;
    endfunction

    // Comparator reading of a code at a band, the model's or the stuck level
    function automatic logic reads_above(input int code, input int amplitude);
        if (stuck) return stuck_level;
        return vco.tank_swing(6'(code), 5'(amplitude)) > vco.target_swing;
    endfunction

    // Lowest code from 1 up that reads above, else the top code. Code 0 is
    // never tried by the search.
    function automatic int landing_code(input int code);
        for (int amplitude = 1; amplitude < 32; amplitude++)
            if (reads_above(code, amplitude)) return amplitude;
        return 31;
    endfunction

    function automatic real distance(input int code, input int goal, input int amplitude = 16);
        real offset;
        offset = counts_at(code, amplitude) - goal;
        return offset < 0.0 ? -offset : offset;
    endfunction

    // Nearest code by frequency at an amplitude code, the lower one on a tie
    function automatic int best_code(input int goal, input int amplitude = 16);
        int best;
        best = 0;
        for (int code = 1; code < 64; code++)
            if (distance(code, goal, amplitude) < distance(best, goal, amplitude)) best = code;
        return best;
    endfunction

    // ------------------------------------------------------------------------------
    // Window monitor
    // ------------------------------------------------------------------------------

    int   windows;
    int   window_code    [MAX_WINDOWS];
    real  window_open    [MAX_WINDOWS];
    real  window_close   [MAX_WINDOWS];
    real  window_carrier [MAX_WINDOWS];
    logic window_stopped [MAX_WINDOWS];
    logic window_read    [MAX_WINDOWS];
    int   window_count   [MAX_WINDOWS];
    int   window_amp     [MAX_WINDOWS];
    real  en_time;
    real  done_time;

    int   tried          [5];
    logic sampled        [5];
    int   decided        [5];
    real  decided_at     [5];
    int   decisions;
    real  amp_start_time;
    real  amp_done_time;

    always @(posedge en) begin
        windows        = 0;
        en_time        = $realtime;
        done_time      = -1.0;
        amp_start_time = -1.0;
        amp_done_time  = -1.0;
        decisions      = 0;
    end

    always @(posedge gate)
        if (en) begin
            if (windows < MAX_WINDOWS) begin
                window_code[windows]    = band;
                window_amp[windows]     = amp;
                window_open[windows]    = $realtime;
                window_close[windows]   = -1.0;
                window_carrier[windows] = carrier_hz;
                window_stopped[windows] = stop_low || stop_high;
                window_read[windows]    = 1'b0;
            end
            windows++;
        end

    always @(negedge gate) begin : read_count
        int index;
        index = windows - 1;
        if (en && index >= 0 && index < MAX_WINDOWS) begin
            window_close[index] = $realtime;
            window_stopped[index] = window_stopped[index] || stop_low || stop_high;
            repeat (2) @(posedge ref_clk);
            #1;
            if (en) begin
                window_count[index] = dut.calibration.captured;
                window_read[index]  = 1'b1;
            end
        end
    end

    always @(posedge done)
        done_time = $realtime;

    // ------------------------------------------------------------------------------
    // Amplitude monitor
    // ------------------------------------------------------------------------------

    // manor_amp leaves IDLE at the first edge after amp_start, registers the
    // comparator at the fourth edge after each code and decides at the fifth
    always @(posedge dut.amp_start)
        if (en) begin : amplitude_monitor
            amp_start_time = $realtime;
            @(posedge ref_clk);
            for (int decision = 0; decision < 5; decision++) begin
                tried[decision] = amp;
                repeat (4) @(posedge ref_clk);
                sampled[decision] = above;
                @(posedge ref_clk);
                decided_at[decision] = $realtime;
                #1;
                decided[decision] = amp;
                decisions++;
            end
        end

    always @(posedge dut.amp_done)
        if (en) amp_done_time = $realtime;

    // ------------------------------------------------------------------------------
    // Logic's rules on the counts read
    // ------------------------------------------------------------------------------

    int expected_codes [MAX_WINDOWS];
    int expected_windows;
    int expected_landing;
    int expected_final;

    // The band search, then in amplitude mode with normal windows a recount
    // of the landing code at the final amplitude code, from which the code
    // moves by round((goal - count) / step). The step is the difference of
    // the last two band windows' counts.
    task automatic apply_rules(input int goal, input logic mode, input logic amplitude);
        int   code, value, last, previous, step, offset;
        int   kept_code, kept_value, cleared_code, cleared_value;
        logic kept_valid, cleared_valid, recount;

        code          = 0;
        kept_code     = 0;
        kept_value    = 0;
        cleared_code  = 0;
        cleared_value = 0;
        kept_valid    = 1'b0;
        cleared_valid = 1'b0;
        recount       = amplitude && !mode;
        last          = 0;
        previous      = 0;
        expected_windows = 0;

        for (int k = 5; k >= -1; k--) begin
            int tried;
            if (k < 0 && (kept_valid || recount)) break;
            tried = (k < 0) ? 0 : code | (1 << k);
            expected_codes[expected_windows] = tried;
            value = (expected_windows < windows && expected_windows < MAX_WINDOWS)
                    ? window_count[expected_windows] << (mode ? 6 : 0) : 0;
            previous = last;
            last     = value;
            expected_windows++;
            if (value <= goal) begin
                code       = tried;
                kept_code  = tried;
                kept_value = value;
                kept_valid = 1'b1;
            end else begin
                cleared_code  = tried;
                cleared_value = value;
                cleared_valid = 1'b1;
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
        expected_landing = expected_final;

        if (recount) begin
            expected_codes[expected_windows] = expected_landing;
            value = (expected_windows < windows && expected_windows < MAX_WINDOWS)
                    ? window_count[expected_windows] : 0;
            expected_windows++;
            step   = last > previous ? last - previous : previous - last;
            offset = goal - value;
            while (step > 0 && 2 * offset > step && expected_final < 63) begin
                expected_final++;
                offset -= step;
            end
            while (step > 0 && 2 * offset < -step && expected_final > 0) begin
                expected_final--;
                offset += step;
            end
        end
    endtask

    // ------------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------------

    task automatic disable_logic();
        en = 1'b0;
        disable amplitude_monitor;
        #1;
        check(band == 6'd32 && amp == 5'd16 && park && !done && !gate && !dut.amp_done,
              $sformatf("reset state band=%0d amp=%0d park=%b done=%b gate=%b amp_done=%b", band, amp, park,
                        done, gate, dut.amp_done));
    endtask

    task automatic start(input int goal, input logic mode, input logic amplitude = 1'b0);
        disable_logic();
        target = goal[10:0];
        test   = mode;
        amp_en = amplitude;
        #(3.0 * REF_PERIOD + 7.3);
        en = 1'b1;
    endtask

    task automatic wait_done(input logic mode, input string name);
        fork
            wait (done);
            #(mode ? 4000.0 : 60000.0);
        join_any
        disable fork;
        check(done, $sformatf("%s: calibration did not finish", name));
    endtask

    // Every window against the model and the logic's rules, then the landing
    // code against the model's best
    task automatic judge(input int goal, input logic mode, input logic live, input string name);
        real span, ideal, limit;
        int  best;
        logic amplitude;

        runs++;
        amplitude = dut.calibration.amp_mode;
        span = REF_PERIOD * (mode ? 4 : 256);
        check(windows <= MAX_WINDOWS, $sformatf("%s: %0d windows", name, windows));

        apply_rules(goal, mode, amplitude);
        for (int i = 0; i < windows && i < MAX_WINDOWS; i++) begin
            int level;
            level = (amplitude && !mode && i == expected_windows - 1) ? amp : 16;
            check(window_read[i], $sformatf("%s: window %0d was never read", name, i));
            check(window_amp[i] == level, $sformatf("%s: window %0d at amp %0d, not %0d", name, i, window_amp[i],
                                                    level));
            check(window_close[i] - window_open[i] == span,
                  $sformatf("%s: window %0d lasted %0.3f ns", name, i, window_close[i] - window_open[i]));
            if (window_stopped[i]) begin
                check(window_count[i] == 0,
                      $sformatf("%s: window %0d with div64 stopped read %0d, not 0", name, i,
                                window_count[i]));
            end else begin
                check(window_carrier[i] == vco.frequency(6'(window_code[i]), PARKED, 5'(window_amp[i])),
                      $sformatf("%s: window %0d carrier %0.6e Hz, not the parked model", name, i,
                                window_carrier[i]));
                ideal = window_carrier[i] * span * 1.0e-9 / 64.0;
                check(window_count[i] >= $floor(ideal) && window_count[i] <= $ceil(ideal),
                      $sformatf("%s: window %0d at code %0d read %0d for %0.3f counts", name, i,
                                window_code[i], window_count[i], ideal));
            end
        end

        check(windows == expected_windows,
              $sformatf("%s: %0d windows, the rules give %0d", name, windows, expected_windows));
        for (int i = 0; i < expected_windows && i < windows; i++)
            check(window_code[i] == expected_codes[i],
                  $sformatf("%s: window %0d at code %0d, the rules give %0d", name, i,
                            window_code[i], expected_codes[i]));
        check(band == expected_final,
              $sformatf("%s: final code %0d, the rules give %0d", name, band, expected_final));
        check(done && !park, $sformatf("%s: done=%b park=%b", name, done, park));

        limit = mode ? 4.0 : 50.0;
        check(done_time >= 0.0 && (done_time - en_time) / 1000.0 <= limit,
              $sformatf("%s: calibration took %0.3f us", name, (done_time - en_time) / 1000.0));
        if (amplitude)
            judge_amplitude(name, mode);
        else
            check(amp == 16 && decisions == 0 && amp_start_time < 0.0 && !dut.amp_done,
                  $sformatf("%s: amp=%0d with amp_en low", name, amp));

        // Each of the two counts compared at the end can be one count off (64 in
        // test mode), so the landing code may miss the best by just under two.
        // In amplitude mode the best is taken at the final amplitude code.
        best = best_code(goal, amp);
        if (live) begin
            real allowed;
            allowed = mode ? 128.0 : 2.0;
            check(distance(band, goal, amp) - distance(best, goal, amp) < allowed,
                  $sformatf("%s: code %0d is %0.2f counts off, best code %0d is %0.2f", name, band,
                            distance(band, goal, amp), best, distance(best, goal, amp)));
            if (!mode)
                check(int'(band) >= best - 1 && int'(band) <= best + 1,
                      $sformatf("%s: code %0d, best code %0d", name, band, best));
        end

        begin : hold
            int landed;
            landed = amp;
            repeat (20) @(posedge ref_clk);
            check(band == expected_final && amp == landed && done && !park,
                  $sformatf("%s: result did not hold", name));
        end

        $display("%-30s target %4d test %b amp_en %b  windows %0d  final %2d  best %2d  amp %2d  %7.3f us",
                 name, goal, mode, amplitude, windows, band, best, amp, (done_time - en_time) / 1000.0);
    endtask

    // Each decision against the model's swing and target at the band search's
    // landing code, the amplitude code it lands on, the recount's place after
    // amp_done, and the search's time
    task automatic judge_amplitude(input string name, input logic mode);
        int code;
        int landing;
        landing = expected_landing;
        check(decisions == 5, $sformatf("%s: %0d amplitude decisions", name, decisions));
        code = 16;
        for (int decision = 0; decision < 5 && decision < decisions; decision++) begin
            int   bit_index;
            logic reading;
            bit_index = 4 - decision;
            reading   = reads_above(landing, code);
            check(tried[decision] == code, $sformatf("%s: decision %0d at amp %0d, the rules give %0d", name,
                                                     decision, tried[decision], code));
            check(sampled[decision] === reading,
                  $sformatf("%s: decision %0d at amp %0d read above=%b, swing %0.4f V against %0.4f V", name,
                            decision, code, sampled[decision], vco.tank_swing(6'(landing), 5'(code)),
                            vco.target_swing));
            if (reading) code &= ~(1 << bit_index);
            if (bit_index > 0) code |= 1 << (bit_index - 1);
            else               code = (code == 31) ? 31 : code + 1;
            check(decided[decision] == code, $sformatf("%s: decision %0d gave amp %0d, the rules give %0d", name,
                                                       decision, decided[decision], code));
            if (decision > 0)
                check(decided_at[decision] - decided_at[decision - 1] == 5.0 * REF_PERIOD,
                      $sformatf("%s: decision %0d came %0.1f ns after the one before", name, decision,
                                decided_at[decision] - decided_at[decision - 1]));
        end
        check(amp == code && amp == landing_code(landing),
              $sformatf("%s: landed on amp %0d, the rules give %0d, the model's lowest code above is %0d", name,
                        amp, code, landing_code(landing)));
        if (band > landing) moves_up++;
        if (band < landing) moves_down++;
        if (mode)
            check(amp_done_time > amp_start_time && done_time - amp_done_time == REF_PERIOD,
                  $sformatf("%s: done %0.1f ns after amp_done", name, done_time - amp_done_time));
        else
            check(amp_done_time > amp_start_time
                  && window_open[windows - 1] - amp_done_time == RECOUNT_CYCLES * REF_PERIOD
                  && done_time - window_close[windows - 1] == (ADJUST_CYCLES + (band > landing ? band - landing : landing - band)) * REF_PERIOD,
                  $sformatf("%s: recount window %0.1f ns after amp_done, done %0.1f ns after it", name,
                            window_open[windows - 1] - amp_done_time, done_time - window_close[windows - 1]));
        check(amp_done_time - amp_start_time <= 27.0 * REF_PERIOD,
              $sformatf("%s: amplitude search took %0.1f ns", name, amp_done_time - amp_start_time));
    endtask

    task automatic run_case(input int goal, input logic mode, input string name, input logic amplitude = 1'b0);
        start(goal, mode, amplitude);
        wait_done(mode, name);
        judge(goal, mode, 1'b1, name);
    endtask

    // ------------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------------

    int spec_targets [6] = '{950, 990, 1036, 1060, 1140, 1180};
    int carries      [5] = '{31, 15, 47, 7, 55};

    initial begin
        int bottom, top, middle, goal;

        $timeformat(-9, 3, " ns", 0);
        #(2.0 * REF_PERIOD);
        bottom = $rtoi(counts_at(0));
        top    = $rtoi(counts_at(63));
        $display("model: code 0 at %0.2f counts, code 63 at %0.2f counts", counts_at(0), counts_at(63));
        check(bottom > 0 && top > bottom + 63, "model band does not rise with code");

        // Targets of the specification and beyond the band
        foreach (spec_targets[i])
            run_case(spec_targets[i], 1'b0, $sformatf("normal %0d", spec_targets[i]));
        run_case(0, 1'b0, "normal target 0");
        run_case(2047, 1'b0, "normal target 2047");

        // Band edges
        for (int offset = -1; offset <= 2; offset++) begin
            run_case(bottom + offset, 1'b0, $sformatf("normal bottom %+0d", offset));
            run_case(top + offset, 1'b0, $sformatf("normal top %+0d", offset));
        end

        // Midpoints between neighbours, at the carries and inside a bit group
        foreach (carries[i]) begin
            middle = $rtoi((counts_at(carries[i]) + counts_at(carries[i] + 1)) / 2.0);
            for (int offset = -1; offset <= 1; offset++)
                run_case(middle + offset, 1'b0, $sformatf("normal mid %0d/%0d %+0d", carries[i],
                                                           carries[i] + 1, offset));
        end

        // Sweep across the band and past both ends
        for (goal = bottom - 40; goal <= top + 40; goal += 29)
            run_case(goal, 1'b0, $sformatf("normal sweep %0d", goal));

        // Test mode, four-cycle windows and counts shifted by six
        foreach (spec_targets[i])
            run_case(spec_targets[i], 1'b1, $sformatf("test %0d", spec_targets[i]));
        run_case(0, 1'b1, "test target 0");
        run_case(2047, 1'b1, "test target 2047");
        run_case(bottom, 1'b1, "test bottom");
        run_case(top, 1'b1, "test top");

        // en dropped inside the third window, then a new search
        start(1180, 1'b0);
        wait (windows == 3);
        #(REF_PERIOD * 100);
        check(gate && dut.calibration.count > 0, "counter idle inside the third window");
        disable_logic();
        #200;
        target = 11'd990;
        #10;
        en = 1'b1;
        wait_done(1'b0, "restart after en drop");
        judge(990, 1'b0, 1'b1, "restart after en drop");

        // en dropped while a count is read, and in a test-mode window
        start(1060, 1'b0);
        wait (windows == 2);
        @(negedge gate);
        @(posedge ref_clk);
        #3;
        disable_logic();
        #100;
        target = 11'd1140;
        en = 1'b1;
        wait_done(1'b0, "restart after drop at read");
        judge(1140, 1'b0, 1'b1, "restart after drop at read");

        start(1180, 1'b1);
        wait (windows == 4);
        #(REF_PERIOD * 2);
        disable_logic();
        #60;
        target = 11'd950;
        en = 1'b1;
        wait_done(1'b1, "test restart");
        judge(950, 1'b1, 1'b1, "test restart");

        // div64 stopped low or high before en, and after the second window
        stop_low = 1'b1;
        start(1000, 1'b0);
        wait_done(1'b0, "div64 stopped low");
        judge(1000, 1'b0, 1'b0, "div64 stopped low");
        check(band == 6'd63, "div64 stopped low did not end at code 63");
        stop_low = 1'b0;

        stop_high = 1'b1;
        start(0, 1'b1);
        wait_done(1'b1, "div64 stopped high");
        judge(0, 1'b1, 1'b0, "div64 stopped high");
        stop_high = 1'b0;

        start(1000, 1'b0);
        wait (windows == 2);
        @(negedge gate);
        repeat (3) @(posedge ref_clk);
        stop_low = 1'b1;
        wait_done(1'b0, "div64 stopped mid-search");
        judge(1000, 1'b0, 1'b0, "div64 stopped mid-search");
        stop_low = 1'b0;

        run_case(1000, 1'b0, "normal after div64 returns");

        // Amplitude mode at the targets of the specification, the band's ends
        // and across the band
        foreach (spec_targets[i])
            run_case(spec_targets[i], 1'b0, $sformatf("amplitude %0d", spec_targets[i]), 1'b1);
        run_case(0, 1'b0, "amplitude target 0", 1'b1);
        run_case(2047, 1'b0, "amplitude target 2047", 1'b1);
        for (goal = bottom - 20; goal <= top + 20; goal += 37)
            run_case(goal, 1'b1, $sformatf("amplitude test sweep %0d", goal), 1'b1);
        for (goal = bottom - 10; goal <= top + 10; goal += 13)
            run_case(goal, 1'b0, $sformatf("amplitude sweep %0d", goal), 1'b1);
        check(moves_up > 0 && moves_down > 0,
              $sformatf("the recount moved the code up %0d times and down %0d times", moves_up, moves_down));

        // div64 stopped reads a step of 0, which leaves the code alone
        stop_low = 1'b1;
        start(1000, 1'b0, 1'b1);
        wait_done(1'b0, "amplitude, div64 stopped low");
        judge(1000, 1'b0, 1'b0, "amplitude, div64 stopped low");
        check(band == 6'd63, "amplitude with div64 stopped low did not end at code 63");
        stop_low = 1'b0;

        // amp_en changed between runs, the same target each time
        for (int i = 0; i < 4; i++)
            run_case(1060, 1'b0, $sformatf("amp_en %0d between runs", i % 2), i % 2);

        // amp_en changed after it was sampled
        start(1140, 1'b1, 1'b1);
        wait (windows == 1);
        amp_en = 1'b0;
        wait_done(1'b1, "amp_en dropped mid-search");
        judge(1140, 1'b1, 1'b1, "amp_en dropped mid-search");
        start(1140, 1'b1, 1'b0);
        wait (windows == 1);
        amp_en = 1'b1;
        wait_done(1'b1, "amp_en raised mid-search");
        judge(1140, 1'b1, 1'b1, "amp_en raised mid-search");

        // en dropped in the middle of an amplitude search, then a search in
        // each mode
        start(1180, 1'b1, 1'b1);
        wait (decisions == 2);
        #(REF_PERIOD * 2);
        check(!done && park && amp != 16, "amplitude search not under way when en dropped");
        disable_logic();
        #100;
        target = 11'd950;
        en = 1'b1;
        wait_done(1'b1, "amplitude restart after en drop");
        judge(950, 1'b1, 1'b1, "amplitude restart after en drop");
        start(990, 1'b1, 1'b1);
        wait (decisions == 4);
        #3;
        disable_logic();
        amp_en = 1'b0;
        #100;
        en = 1'b1;
        wait_done(1'b1, "amp_en low after en drop");
        judge(990, 1'b1, 1'b1, "amp_en low after en drop");

        // en dropped inside the recount window, then a normal-mode search
        start(1036, 1'b0, 1'b1);
        wait (dut.amp_done && gate);
        #(REF_PERIOD * 20);
        check(!done && park && gate, "recount window not under way when en dropped");
        disable_logic();
        #100;
        en = 1'b1;
        wait_done(1'b0, "amplitude restart after a dropped recount");
        judge(1036, 1'b0, 1'b1, "amplitude restart after a dropped recount");

        // Comparator held high lands on code 1, held low on the top code
        stuck = 1'b1;
        stuck_level = 1'b1;
        run_case(1060, 1'b1, "comparator held high", 1'b1);
        check(amp == 5'd1, $sformatf("comparator held high landed on %0d", amp));
        stuck_level = 1'b0;
        run_case(1060, 1'b1, "comparator held low", 1'b1);
        check(amp == 5'd31, $sformatf("comparator held low landed on %0d", amp));
        stuck = 1'b0;

        $display("runs = %0d", runs);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A sequence that hangs gives no figure at all
    initial begin
        #20.0e6;
        $fatal(1, "sequence did not finish by %0t", $realtime);
    end

endmodule
