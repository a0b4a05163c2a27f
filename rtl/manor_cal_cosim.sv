// ------------------------------------------------------------------------------
// manor_cal_cosim.sv    Vector wrapper of manor_cal for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first array element to the top bit of each vector
module manor_cal_cosim (
    input  wire [14:0] ins,
    output wire [8:0]  outs
);

    wire [10:0] target;
    wire        test;
    wire        en;
    wire        div64;
    wire        ref_clk;
    wire [5:0]  band;
    wire        park;
    wire        done;
    wire        gate;

    assign {target, test, en, div64, ref_clk} = ins;
    assign outs = {gate, done, park, band};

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

endmodule
