// ------------------------------------------------------------------------------
// manor_amp_cosim.sv    Vector wrapper of manor_amp for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first array element to the top bit of each vector
module manor_amp_cosim (
    input  wire [3:0] ins,
    output wire [5:0] outs
);

    wire       en;
    wire       start;
    wire       above;
    wire       ref_clk;
    wire [4:0] amp;
    wire       amp_done;

    assign {en, start, above, ref_clk} = ins;
    assign outs = {amp_done, amp};

    manor_amp search (
        .ref_clk  (ref_clk),
        .en       (en),
        .start    (start),
        .above    (above),
        .amp      (amp),
        .amp_done (amp_done)
    );

endmodule
