// ------------------------------------------------------------------------------
// manor_logic.sv    Band and amplitude searches of MANOR
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module manor_logic (
    input  logic        ref_clk,
    input  logic        en,
    input  logic        test,
    input  logic        amp_en,
    input  logic [10:0] target,
    input  logic        div64,
    input  logic        above,
    output logic [5:0]  band,
    output logic [4:0]  amp,
    output logic        park,
    output logic        done,
    output logic        gate
);

    logic amp_start;
    logic amp_done;

    manor_cal calibration (.*);

    manor_amp search (.*, .start (amp_start));

endmodule
