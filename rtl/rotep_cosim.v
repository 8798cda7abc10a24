// one vector each way keeps a fixed bit order in the d_cosim node lists,
// because the generated wrapper reorders separate ports
module rotep_cosim (
  input  wire [15:0] din,
  output wire [24:0] dout
);

  // bench clock, a Gray-coded count of half ticks on din[15:12]
  // d_cosim cannot take back what the controller has seen, and after a rejected solver step it
  // passes the same edges again, so only a count one ahead of the last one taken moves CLK.
  // While RST_N is low every count is taken. The block reads din itself, so that no
  // continuous assignment can lag the edge that starts it.
  reg [3:0] taken;

  function automatic [3:0] count_of(input [3:0] gray);
    count_of = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
  endfunction

  always @(posedge din[12] or negedge din[12] or posedge din[13] or negedge din[13] or
           posedge din[14] or negedge din[14] or posedge din[15] or negedge din[15] or
           negedge din[11])
    if (!din[11] || count_of(din[15:12]) == taken + 4'd1)
      taken <= count_of(din[15:12]);

  rotep_ctrl controller (
    .CLK    (taken[0]),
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
