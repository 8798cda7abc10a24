module rotep_ctrl (CLK, CHP, PD, HEAT);
 input CLK;
 output CHP;
 output PD;
 output HEAT;

 wire net1;
 wire net2;
 wire net3;
 wire _007_;

 sky130_fd_sc_hd__dfrtp_1 \CHP$_DFF_PN0_  (.D(_007_),
    .Q(net1),
    .RESET_B(net3),
    .CLK(CLK));
 sky130_fd_sc_hd__inv_1 _010_ (.A(net1),
    .Y(_007_));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (.A(net1),
    .X(CHP));
 sky130_fd_sc_hd__nand2_1 _011_ (.A(net1),
    .B(CLK),
    .Y(net2));
 sky130_fd_sc_hd__buf_4 output2 (.A(net2),
    .X(PD));
 sky130_fd_sc_hd__nand2_1 _012_ (.A(net1),
    .B(net2),
    .Y(HEAT));
endmodule
