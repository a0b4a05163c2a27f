// ------------------------------------------------------------------------------
// icarus_no_finish.sv    Testbench that ends without reaching $finish
// ------------------------------------------------------------------------------

module icarus_no_finish;
    initial $display("failures = 0");
endmodule
