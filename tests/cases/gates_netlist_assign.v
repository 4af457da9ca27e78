// Small netlist with an assignment, which is not translated
module halrail_ctrl (chop,
    clk,
    en,
    ph);
 input chop;
 input clk;
 input en;
 output ph;

 wire net1;
 wire \state$q ;
 wire tie;

 sky130_fd_sc_hd__inv_1 _1_ (.A(chop),
    .Y(net1));
 sky130_fd_sc_hd__dfrtp_1 \state$_DFF_PN0_  (.CLK(clk),
    .D(net1),
    .RESET_B(en),
    .Q(\state$q ));
 assign ph = \state$q ;
 sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_3 ();
endmodule
