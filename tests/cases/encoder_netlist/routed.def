VERSION 5.8 ;
DESIGN encoder ;
COMPONENTS 8 ;
    - input1 sky130_fd_sc_hd__buf_2 + PLACED ( 0 0 ) N ;
    - \code[0]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 100 0 ) N ;
    - clkbuf_0_clk sky130_fd_sc_hd__clkbuf_16 + PLACED ( 200 0 ) N ;
    - clkload0 sky130_fd_sc_hd__clkinv_1 + PLACED ( 300 0 ) N ;
    - output1 sky130_fd_sc_hd__buf_2 + PLACED ( 400 0 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + PLACED ( 500 0 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_2 + PLACED ( 600 0 ) N ;
    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 700 0 ) N ;
END COMPONENTS
END DESIGN
