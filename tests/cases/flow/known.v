module known (CLK, A, Y);
  input CLK;
  input A;
  output Y;
  wire n1;
  sky130_fd_sc_hd__buf_1 b1 (.A(A), .X(n1));
  sky130_fd_sc_hd__buf_1 b2 (.A(n1), .X(Y));
endmodule
