module small (A, B, CLK, Y, Z);
  input A;
  input B;
  input CLK;
  output Y;
  output Z;
  wire n1;
  wire n2;

  sky130_fd_sc_hd__nand2_1 g1 (.A(A), .B(B), .Y(n1));
  assign n2 = n1;
  sky130_fd_sc_hd__inv_1 g2 (.A(n2), .Y(Y));
  sky130_fd_sc_hd__dfrtp_1 g3 (.CLK(CLK), .D(n2), .RESET_B(A), .Q(Z));
endmodule
