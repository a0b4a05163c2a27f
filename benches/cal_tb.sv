// ------------------------------------------------------------------------------
// cal_tb.sv    Band search of six targets around the VCO model
// ------------------------------------------------------------------------------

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
    logic [10:0] target  = '0;
    logic        div64;
    logic [5:0]  band;
    logic        park;
    logic        done;
    logic        gate;
    real         vtune   = 0.0;
    real         carrier_hz;
    int          targets [6] = '{950, 990, 1036, 1060, 1140, 1180};

    manor_cal calibration (
        .ref_clk (ref_clk),
        .en      (en),
        .test    (test),
        .target  (target),
        .div64   (div64),
        .band    (band),
        .park    (park),
        .done    (done),
        .gate    (gate)
    );

    manor_vco vco (
        .en         (en),
        .park       (park),
        .band       (band),
        .vtune      (vtune),
        .div64      (div64),
        .carrier_hz (carrier_hz)
    );

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // ------------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------------

    // en rises 7 ns after a reference edge, so the search starts off the clock
    task automatic calibrate(input int word);
        realtime start;
        int      cycles;

        en     = 1'b0;
        target = word[10:0];
        repeat (4) @(posedge ref_clk);
        #7.0 en = 1'b1;
        start  = $realtime;

        cycles = 0;
        while (!done && cycles < BOUND_CYCLES) begin
            @(posedge ref_clk or posedge done);
            if (!done) cycles++;
        end

        if (done)
            $display("calibration target %0d band %0d time_ns %.3f", word, band, $realtime - start);
        else
            $display("timeout target %0d cycles %0d", word, BOUND_CYCLES);
    endtask

    // ------------------------------------------------------------------------------
    // Targets, then the model's table
    // ------------------------------------------------------------------------------

    initial begin
        real supply;
        real levels [7];

        // The model reads its parameters at time 0
        #1.0;
        supply = vco.supply;
        vtune  = supply / 2.0;

        foreach (targets[index]) calibrate(targets[index]);
        en = 1'b0;

        // the tune levels, and the two that only the held-out runs visit
        levels = '{MARGIN, supply / 2.0 - DELTA, supply / 2.0, supply / 2.0 + DELTA, supply - MARGIN,
                   supply / 2.0 - HELD_DELTA, supply / 2.0 + HELD_DELTA};
        for (int code = 0; code < 64; code++)
            foreach (levels[index])
                $display("model code %0d vt %.6f frequency %.9e", code, levels[index],
                         vco.frequency(code[5:0], levels[index]));
        $display("end of table");
        $finish;
    end

endmodule
