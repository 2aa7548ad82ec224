module routed (A, Y);
 input A;
 output Y;
 sky130_fd_sc_hd__buf_2 _1_ (.A(A), .X(Y)
endmodule
