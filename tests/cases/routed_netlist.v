module routed (A,
    CLK,
    Y);
 input [1:0] A;
 input CLK;
 output Y;

 wire net1;
 wire clknet_0_CLK;
 wire \gate ;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__conb_1 _3__1 (.HI(net1),
    .LO());
 sky130_fd_sc_hd__and2_1 _1_ (.A(A[1]),
    .B(net1),
    .X(\gate ));
 inibit_inlatch latch_a0 (.D(A[0]),
    .G(\gate ),
    .GB(clknet_0_CLK),
    .Q(Y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_5 ();
endmodule
