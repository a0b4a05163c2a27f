// ------------------------------------------------------------------------------
// manor_logic_cosim.sv    Vector wrapper of manor_logic for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first array element to the top bit of each vector
module manor_logic_cosim (
    input  wire [16:0] ins,
    output wire [13:0] outs
);

    wire [10:0] target;
    wire        amp_en;
    wire        test;
    wire        en;
    wire        above;
    wire        div64;
    wire        ref_clk;
    wire [5:0]  band;
    wire [4:0]  amp;
    wire        park;
    wire        done;
    wire        gate;

    assign {target, amp_en, test, en, above, div64, ref_clk} = ins;
    assign outs = {gate, done, park, amp, band};

    manor_logic logic_top (.*);

endmodule
