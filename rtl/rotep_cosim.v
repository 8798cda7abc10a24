// one vector each way keeps a fixed bit order in the d_cosim node lists,
// because the generated wrapper reorders separate ports
module rotep_cosim (
  input  wire [12:0] din,
  output wire [24:0] dout
);

  rotep_ctrl controller (
    .CLK    (din[12]),
    .RST_N  (din[11]),
    .EN     (din[10]),
    .TEST   (din[9]),
    .CODE   (din[8:2]),
    .LEN    (din[1]),
    .CMP    (din[0]),
    .PD     (dout[24]),
    .HEAT   (dout[23]),
    .CHP    (dout[22]),
    .CH2P   (dout[21]),
    .INTRST (dout[20]),
    .CMPCLK (dout[19]),
    .TSEL   (dout[18]),
    .TSQ    (dout[17]),
    .DOUT   (dout[16:1]),
    .DONE   (dout[0])
  );

endmodule
