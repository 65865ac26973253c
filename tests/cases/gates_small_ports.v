module small (CLK, Z, Y, B, A);
  input CLK;
  output Z;
  output Y;
  input B;
  input A;
endmodule
