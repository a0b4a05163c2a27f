// ------------------------------------------------------------------------------
// icarus_garbled.sv    Testbench that does not parse
// ------------------------------------------------------------------------------

module icarus_garbled;
    initial begin
        $display("failures = 0")
    end
endmodule
