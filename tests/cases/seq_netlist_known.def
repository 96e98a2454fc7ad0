VERSION 5.8 ;
DESIGN pair ;
COMPONENTS 6 ;
    - \state\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 1000 2000 ) N ;
    - _5_ sky130_fd_sc_hd__and2_1 + PLACED ( 3000 2000 ) N ;
    - clkload0 sky130_fd_sc_hd__clkbuf_1 + PLACED ( 5000 2000 ) N ;
    - output1 sky130_fd_sc_hd__clkbuf_1 + PLACED ( 7000 2000 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 9000 2000 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 9500 2000 ) N ;
END COMPONENTS
END DESIGN
