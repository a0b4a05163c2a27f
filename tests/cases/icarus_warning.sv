// ------------------------------------------------------------------------------
// icarus_warning.sv    Port width mismatch that iverilog warns about
// ------------------------------------------------------------------------------

module narrow (input logic [3:0] value);
endmodule

module icarus_warning;
    logic [1:0] value = 2'b01;

    narrow sink (.value (value));

    initial $finish;
endmodule
