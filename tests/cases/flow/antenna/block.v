module lane (clk, mode, spare, ready);
 input clk;
 input [1:0] mode;
 input spare;
 output ready;

 sky130_fd_sc_hd__buf_1 input1 (.A(mode[0]),
    .X(net1));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(mode[1]),
    .B(mode[1]),
    .Y(net2));
 sky130_fd_sc_hd__nand2_1 _2_ (.A(net1),
    .B(net2),
    .Y(ready));
endmodule
