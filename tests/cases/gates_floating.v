module floating (A, Y);
  input A;
  output Y;
  wire n1;

  sky130_fd_sc_hd__nand2_1 g1 (.A(A), .B(n1), .Y(Y));
endmodule
