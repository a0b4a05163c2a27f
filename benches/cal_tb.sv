// ------------------------------------------------------------------------------
// cal_tb.sv    Calibration of six targets around the VCO model
// ------------------------------------------------------------------------------

`include "manor_ports.svh"

`timescale 1ns / 1fs

module cal_tb;

    localparam real REF_PERIOD   = 25.0;
    localparam int  BOUND_CYCLES = 4000;
    localparam real MARGIN       = 0.2;
    localparam real DELTA        = 0.05;
    localparam real HELD_DELTA   = 0.25;

    logic        ref_clk = 1'b0;
    logic        en      = 1'b0;
    logic        test    = 1'b0;
    logic        amp_en  = 1'b0;
    logic [10:0] target  = '0;
    logic        div64;
    logic        above;
    logic [5:0]  band;
    logic [4:0]  amp;
    logic        park;
    logic        done;
    logic        gate;
    real         vtune   = 0.0;
    real         carrier_hz;
    real         swing;
    int          targets [6] = '{950, 990, 1036, 1060, 1140, 1180};

    manor_logic calibration (`MANOR_LOGIC_PORTS);

    manor_vco vco (.*);

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // Nearest code to the target at mid-rail and an amplitude code, the lower one on a tie
    function automatic int best_code(input int word, input logic [4:0] level);
        real goal, supply;
        int  best;
        goal   = word * 10.0e6;
        supply = vco.supply;
        best   = 0;
        for (int code = 1; code < 64; code++)
            if ($abs(vco.frequency(code[5:0], supply / 2.0, level) - goal)
                < $abs(vco.frequency(6'(best), supply / 2.0, level) - goal))
                best = code;
        return best;
    endfunction

    // Band search's landing code, taken as the amplitude search starts
    int landing;

    always @(posedge calibration.amp_start)
        landing = band;

    // ------------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------------

    // en rises 7 ns after a reference edge, so the search starts off the clock
    task automatic calibrate(input int word, input logic mode);
        realtime start;
        int      cycles;
        real     supply;

        en     = 1'b0;
        target = word[10:0];
        amp_en = mode;
        repeat (4) @(posedge ref_clk);
        #7.0 en = 1'b1;
        start  = $realtime;

        cycles = 0;
        while (!done && cycles < BOUND_CYCLES) begin
            @(posedge ref_clk or posedge done);
            if (!done) cycles++;
        end

        supply = vco.supply;
        if (!done)
            $display("timeout target %0d cycles %0d", word, BOUND_CYCLES);
        else if (!mode)
            $display("calibration target %0d band %0d time_ns %.3f", word, band, $realtime - start);
        else
            $display({"amplitude calibration target %0d band %0d amp %0d time_ns %.3f f_low %.9e f_mid %.9e ",
                      "f_high %.9e swing %.6f landing %0d count %0d step %0d best %0d"},
                     word, band, amp, $realtime - start, vco.frequency(band, MARGIN, amp),
                     vco.frequency(band, supply / 2.0, amp), vco.frequency(band, supply - MARGIN, amp), swing,
                     landing, calibration.calibration.captured, calibration.calibration.step,
                     best_code(word, amp));
    endtask

    // ------------------------------------------------------------------------------
    // Targets in both modes, then the model's table
    // ------------------------------------------------------------------------------

    initial begin
        real supply;
        real levels [7];

        // The model reads its parameters at time 0
        #1.0;
        supply = vco.supply;
        vtune  = supply / 2.0;

        foreach (targets[index]) calibrate(targets[index], 1'b0);
        foreach (targets[index]) calibrate(targets[index], 1'b1);
        en = 1'b0;

        // the tune levels, and the two that only the held-out runs visit
        levels = '{MARGIN, supply / 2.0 - DELTA, supply / 2.0, supply / 2.0 + DELTA, supply - MARGIN,
                   supply / 2.0 - HELD_DELTA, supply / 2.0 + HELD_DELTA};
        for (int code = 0; code < 64; code++)
            foreach (levels[index])
                $display("model code %0d vt %.6f frequency %.9e", code, levels[index],
                         vco.frequency(code[5:0], levels[index], 5'd16));
        $display("end of table");

        wait (cal_amp_tb.finished);
        $finish;
    end

endmodule

// ------------------------------------------------------------------------------
// Amplitude search alone at every band code
// ------------------------------------------------------------------------------

module cal_amp_tb;

    localparam real REF_PERIOD   = 25.0;
    localparam int  BOUND_CYCLES = 100;

    logic       ref_clk = 1'b0;
    logic       en      = 1'b0;
    logic       start   = 1'b0;
    logic       park    = 1'b1;
    logic [5:0] band    = 6'd0;
    logic       above;
    logic [4:0] amp;
    logic       amp_done;
    logic       div64;
    real        vtune   = 0.0;
    real        carrier_hz;
    real        swing;
    logic       finished = 1'b0;

    manor_amp search (`MANOR_AMP_PORTS);

    manor_vco vco (.*);

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // The band is set with en low, the model starts oscillating, and the
    // search starts as the band search hands over to it
    initial begin
        realtime begun;
        int      cycles;

        #1.0;
        vtune = vco.supply / 2.0;
        for (int code = 0; code < 64; code++) begin
            en    = 1'b0;
            start = 1'b0;
            band  = code[5:0];
            repeat (2) @(posedge ref_clk);
            #7.0 en = 1'b1;
            repeat (8) @(posedge ref_clk);
            #1.0 start = 1'b1;
            begun = $realtime;

            cycles = 0;
            while (!amp_done && cycles < BOUND_CYCLES) begin
                @(posedge ref_clk);
                cycles++;
            end
            #1.0;
            if (amp_done)
                $display("amplitude search band %0d amp %0d swing %.6f top_swing %.6f target %.6f time_ns %.3f",
                         code, amp, swing, vco.tank_swing(code[5:0], 5'd31), vco.target_swing,
                         $realtime - begun);
            else
                $display("timeout band %0d cycles %0d", code, BOUND_CYCLES);
        end
        en = 1'b0;
        $display("end of searches");
        finished = 1'b1;
    end

endmodule
