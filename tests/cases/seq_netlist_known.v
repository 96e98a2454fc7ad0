module pair (CK,
    RST_N,
    Q);
 input CK;
 input RST_N;
 output [1:0] Q;

 wire \state[0] ;
 wire net3;

 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.CLK(CK),
    .D(net3),
    .RESET_B(RST_N),
    .Q(\state[0] ));
 sky130_fd_sc_hd__and2_1 _5_ (.A(\state[0] ),
    .B(RST_N),
    .X(net3));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(CK));
 sky130_fd_sc_hd__clkbuf_1 output1 (.A(\state[0] ),
    .X(Q[0]));
 assign Q[1] = net3;
endmodule
