// ------------------------------------------------------------------------------
// icarus_clean.sv    Testbench that compiles cleanly and finishes
// ------------------------------------------------------------------------------

module icarus_clean;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
