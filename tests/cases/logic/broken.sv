// Stand-in RTL that does not compile
module griva_ctrl (input logic clk
endmodule
