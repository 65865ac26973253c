module open_output (CLK, Q);
  input CLK;
  output Q;
  wire \state[0] ;

  sky130_fd_sc_hd__clkinv_1 load (.A(CLK));
  sky130_fd_sc_hd__dfxtp_1 \state[0]$_DFF_P_  (.CLK(CLK), .D(Q), .Q(\state[0] ));
  sky130_fd_sc_hd__inv_1 invert (.A(\state[0] ), .Y(Q));
endmodule
