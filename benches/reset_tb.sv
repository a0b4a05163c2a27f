// ------------------------------------------------------------------------------
// reset_tb.sv    Unknown outputs of manor_logic around reset
// ------------------------------------------------------------------------------

`include "manor_ports.svh"

`timescale 1ns / 1ps

module reset_tb;

    localparam real REF_PERIOD = 25.0;
    localparam real DIV_PERIOD = 6.0;

    // Held low from time zero with no edge, as at power-up
    logic        en = 1'b0;
    logic        ref_clk = 1'b0;
    logic        test;
    logic        amp_en;
    logic [10:0] target;
    logic        div64 = 1'b0;
    logic        div64_running = 1'b0;
    logic        above;
    logic [5:0]  band;
    logic [4:0]  amp;
    logic        park;
    logic        done;
    logic        gate;

    manor_logic dut (`MANOR_LOGIC_PORTS);

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    always #(DIV_PERIOD / 2) if (div64_running) div64 = ~div64;

    // ------------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------------

    // Each output bit is counted once, the first time it is seen unknown.
    // amp_done is inside the logic but is watched as well.
    localparam int OUTPUTS = 15;

    logic [OUTPUTS-1:0] seen_unknown = '0;
    logic               watching     = 1'b0;
    int                 samples      = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] outputs;
        outputs = {band, amp, park, done, gate, dut.amp_done};
        samples++;
        for (int i = 0; i < OUTPUTS; i++)
            if ((outputs[i] === 1'bx || outputs[i] === 1'bz) && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("FAIL at %0t: unknown output band=%b amp=%b park=%b done=%b gate=%b amp_done=%b",
                         $realtime, band, amp, park, done, gate, dut.amp_done);
            end
    endtask

    always @(band or amp or park or done or gate or dut.amp_done)
        if (watching) #0 sample();

    always @(negedge ref_clk)
        if (watching) sample();

    // ------------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------------

    initial begin
        int unknown_outputs;

        // en low, target and test unknown, div64 stopped; the first reference
        // edge is the first event that can clear a domain in simulation
        @(posedge ref_clk);
        #1;
        watching = 1'b1;
        sample();
        repeat (40) @(posedge ref_clk);

        // Release with div64 still stopped; every count reads zero. The
        // comparator stays unknown until the amplitude search starts.
        target = 11'd1000;
        test   = 1'b0;
        amp_en = 1'b1;
        en     = 1'b1;
        wait (dut.amp_start === 1'b1);
        above  = 1'b0;
        wait (done === 1'b1);
        repeat (10) @(posedge ref_clk);

        // Reset again with the inputs unknown, then release into a test-mode search
        en = 1'b0;
        #7;
        target = 'x;
        test   = 1'bx;
        amp_en = 1'bx;
        above  = 1'bx;
        repeat (10) @(posedge ref_clk);
        target = 11'd1000;
        test   = 1'b1;
        amp_en = 1'b0;
        above  = 1'b0;
        div64_running = 1'b1;
        en = 1'b1;
        wait (done === 1'b1);
        repeat (10) @(posedge ref_clk);

        // en dropped in the middle of an amplitude search, with the
        // comparator toggling, then unknown inputs again
        en = 1'b0;
        #9;
        amp_en = 1'b1;
        en = 1'b1;
        wait (dut.amp_start === 1'b1);
        repeat (12) begin
            @(posedge ref_clk);
            #3 above = ~above;
        end
        en = 1'b0;
        #5;
        above  = 1'bx;
        amp_en = 1'bx;
        repeat (10) @(posedge ref_clk);
        above  = 1'b1;
        amp_en = 1'b1;
        en = 1'b1;
        wait (done === 1'b1);
        repeat (10) @(posedge ref_clk);

        // Normal-mode amplitude search with div64 running, en dropped inside
        // the recount window, then a search that runs through its recount
        en = 1'b0;
        #11;
        test   = 1'b0;
        amp_en = 1'b1;
        en     = 1'b1;
        wait (dut.amp_done === 1'b1);
        wait (gate === 1'b1);
        #(REF_PERIOD * 30);
        en = 1'b0;
        #5;
        repeat (10) @(posedge ref_clk);
        en = 1'b1;
        wait (done === 1'b1);
        repeat (10) @(posedge ref_clk);

        // en dropped inside a window with div64 running, then stopped high
        en = 1'b0;
        #40;
        en = 1'b1;
        repeat (8) @(posedge ref_clk);
        wait (gate === 1'b1);
        #(REF_PERIOD * 2);
        en = 1'b0;
        div64_running = 1'b0;
        div64 = 1'b1;
        target = 'x;
        test   = 1'bx;
        amp_en = 1'bx;
        repeat (10) @(posedge ref_clk);
        target = 11'd0;
        test   = 1'b1;
        amp_en = 1'b0;
        en = 1'b1;
        wait (done === 1'b1);
        repeat (10) @(posedge ref_clk);

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUTS; i++) unknown_outputs += seen_unknown[i];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // A search that never ends gives no figure at all
    initial begin
        #300000;
        $fatal(1, "sequence did not finish by %0t", $realtime);
    end

endmodule
