module encoder (clk,
    rst_n,
    code,
    therm);
 input clk;
 input rst_n;
 output [3:0] code;
 input [14:0] therm;

 wire net1;
 wire \one_hot[0] ;
 wire clknet_0_clk;

 sky130_fd_sc_hd__buf_2 input1 (.A(therm[0]),
    .X(net1));
 sky130_fd_sc_hd__dfrtp_1 \code[0]$_DFF_PN0_  (.D(net1),
    .Q(\one_hot[0] ),
    .RESET_B(rst_n),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 output1 (.A(\one_hot[0] ),
    .X(code[0]));
endmodule
