// Stand-in testbench that reports two failures
module counted_tb;
    initial begin
        $display("FAIL at 10.0 ns, 50 MHz: first");
        $display("FAIL at 20.0 ns, 50 MHz: second");
        $display("failures = 2");
        $finish;
    end
endmodule
