// Pin directions of the test cells, in the form of the kit's blackbox Verilog

module sky130_fd_sc_hd__and2_1 (
    X,
    A,
    B
);
    output X;
    input  A;
    input  B;
endmodule

module sky130_fd_sc_hd__dfrtp_1 (
    Q,
    CLK,
    D,
    RESET_B
);
    output Q;
    input  CLK;
    input  D;
    input  RESET_B;
endmodule

module sky130_fd_sc_hd__clkbuf_1 (
    X,
    A
);
    output X;
    input  A;
endmodule
