// Stand-in testbench that stops with an error before its count
module fatal_tb;
    initial $fatal(1, "stopped");
endmodule
