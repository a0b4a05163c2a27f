// ------------------------------------------------------------------------------
// manor_amp_tb.sv    Self-checking testbench of the amplitude search
// ------------------------------------------------------------------------------

`include "manor_ports.svh"

`timescale 1ns / 1ps

module manor_amp_tb;

    localparam real REF_PERIOD = 25.0;

    logic       ref_clk = 1'b0;
    logic       en      = 1'b1;
    logic       start   = 1'b0;
    logic       above   = 1'b0;
    logic [4:0] amp;
    logic       amp_done;

    // Comparator stand-in: the swing reads above the target from code
    // threshold up, or never when threshold is 32
    int   threshold = 32;
    logic driven    = 1'b1;
    logic forced    = 1'b0;

    manor_amp dut (`MANOR_AMP_PORTS);

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // The latch settles 0.5 ns after each rising edge of ref
    always @(posedge ref_clk)
        if (driven) above <= #0.5 (forced ? 1'bx : (int'(amp) >= threshold));

    int failures        = 0;
    int checks          = 0;
    int unknown_outputs = 0;

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, message);
        end
    endtask

    logic reset_seen = 1'b0;

    always @(negedge en)
        reset_seen = 1'b1;

    always @(amp or amp_done or posedge ref_clk)
        if (reset_seen && (^{amp, amp_done}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0t: unknown output amp=%b amp_done=%b", $realtime, amp, amp_done);
        end

    // ------------------------------------------------------------------------------
    // Decision monitor
    // ------------------------------------------------------------------------------

    // Every code is recorded on each rising edge after start is seen
    int  tried    [5];
    int  sampled  [5];
    real decided  [5];
    real start_at;
    real done_at;

    task automatic reset_search();
        en    = 1'b0;
        start = 1'b0;
        #1;
        check(amp == 5'd16 && !amp_done, $sformatf("reset state amp=%0d amp_done=%b", amp, amp_done));
        repeat (3) @(posedge ref_clk);
        #3.0 en = 1'b1;
        repeat (3) @(posedge ref_clk);
    endtask

    // start rises 2 ns after an edge, so the search leaves IDLE at the next one
    task automatic run_search(input string name);
        int edges;
        #2.0 start = 1'b1;
        start_at = $realtime;
        @(posedge ref_clk);
        for (int decision = 0; decision < 5; decision++) begin
            tried[decision] = amp;
            repeat (4) @(posedge ref_clk);
            // the value that the fourth edge registers
            sampled[decision] = above;
            @(posedge ref_clk);
            decided[decision] = $realtime;
            #1;
            check(amp_done == (decision == 4),
                  $sformatf("%s: amp_done=%b after decision %0d", name, amp_done, decision));
        end
        edges = 0;
        while (!amp_done && edges < 50) begin
            @(posedge ref_clk);
            edges++;
        end
        done_at = $realtime;
        check(amp_done, $sformatf("%s: search did not finish", name));
    endtask

    // The rules of a binary search from 16, judged on what was sampled
    task automatic judge(input int expected, input string name);
        int code;
        code = 16;
        for (int decision = 0; decision < 5; decision++) begin
            int bit_index;
            bit_index = 4 - decision;
            check(tried[decision] == code,
                  $sformatf("%s: decision %0d tried %0d, the rules give %0d", name, decision,
                            tried[decision], code));
            check(sampled[decision] == (code >= threshold),
                  $sformatf("%s: decision %0d sampled above=%0d at code %0d", name, decision,
                            sampled[decision], code));
            if (code >= threshold) code &= ~(1 << bit_index);
            if (bit_index > 0) code |= 1 << (bit_index - 1);
            else               code = (code == 31) ? 31 : code + 1;
        end
        check(amp == code && amp == expected,
              $sformatf("%s: landed on %0d, the rules give %0d, expected %0d", name, amp, code, expected));
        check(decided[4] - start_at <= 6.0 * REF_PERIOD * 5 && decided[0] - start_at > 5.0 * REF_PERIOD,
              $sformatf("%s: decisions at %0.1f to %0.1f ns after start", name, decided[0] - start_at,
                        decided[4] - start_at));
        for (int decision = 1; decision < 5; decision++)
            check(decided[decision] - decided[decision - 1] == 5.0 * REF_PERIOD,
                  $sformatf("%s: decision %0d came %0.1f ns after the one before", name, decision,
                            decided[decision] - decided[decision - 1]));
        repeat (10) @(posedge ref_clk);
        #1;
        check(amp == expected && amp_done, $sformatf("%s: result did not hold", name));
    endtask

    // ------------------------------------------------------------------------------
    // Main sequence
    // ------------------------------------------------------------------------------

    initial begin
        int expected;

        $timeformat(-9, 3, " ns", 0);
        #0.1;
        en = 1'b0;
        #0.1;
        check(amp == 5'd16 && !amp_done, "state after the first reset");

        // Every threshold. Code 0 is never tried, so a swing above the target
        // at every code lands on 1, and one below it everywhere on 31.
        for (int level = 0; level <= 32; level++) begin
            threshold = level;
            reset_search();
            run_search($sformatf("threshold %0d", level));
            expected = (level <= 1) ? 1 : (level >= 32 ? 31 : level);
            judge(expected, $sformatf("threshold %0d", level));
        end

        // start never raised holds amp at 16
        threshold = 3;
        reset_search();
        repeat (200) @(posedge ref_clk);
        #1;
        check(amp == 5'd16 && !amp_done, "amp moved without start");

        // A start pulse of one cycle is enough
        threshold = 20;
        reset_search();
        #2.0 start = 1'b1;
        @(posedge ref_clk);
        #2.0 start = 1'b0;
        repeat (30) @(posedge ref_clk);
        #1;
        check(amp == 5'd20 && amp_done, $sformatf("start pulse: amp=%0d amp_done=%b", amp, amp_done));

        // en dropped after two decisions resets at once, and a new search
        // starts from 16
        threshold = 9;
        reset_search();
        #2.0 start = 1'b1;
        repeat (11) @(posedge ref_clk);
        #3;
        check(amp != 5'd16, "search did not move before en dropped");
        en = 1'b0;
        #0.5;
        check(amp == 5'd16 && !amp_done, $sformatf("en drop: amp=%0d amp_done=%b", amp, amp_done));
        start = 1'b0;
        threshold = 27;
        repeat (3) @(posedge ref_clk);
        #3.0 en = 1'b1;
        repeat (3) @(posedge ref_clk);
        run_search("restart after en drop");
        judge(27, "restart after en drop");

        // above only high in the cycle that the fourth edge registers: the
        // decision must follow it, not the levels around it
        reset_search();
        driven = 1'b0;
        above  = 1'b0;
        #2.0 start = 1'b1;
        @(posedge ref_clk);
        repeat (3) @(posedge ref_clk);
        #5 above = 1'b1;
        @(posedge ref_clk);
        #5 above = 1'b0;
        @(posedge ref_clk);
        #1;
        check(amp == 5'd8, $sformatf("sample edge: first decision gave %0d, expected 8", amp));
        repeat (30) @(posedge ref_clk);
        #1;
        // 16 read above and 15 below, so the search lands one step over 15
        check(amp == 5'd16 && amp_done, $sformatf("sample edge: landed on %0d, expected 16", amp));
        driven = 1'b1;

        // An unknown comparator level before start is never sampled into the search
        reset_search();
        forced = 1'b1;
        repeat (10) @(posedge ref_clk);
        forced = 1'b0;
        threshold = 12;
        repeat (2) @(posedge ref_clk);
        run_search("unknown comparator before start");
        judge(12, "unknown comparator before start");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #2.0e6;
        $fatal(1, "sequence did not finish by %0t", $realtime);
    end

endmodule
