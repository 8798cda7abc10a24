// one vector each way keeps a fixed bit order in the d_cosim node lists,
// because the generated wrapper reorders separate ports
module rotep_cosim (
  input  wire [11:0] din,
  output wire [24:0] dout
);

  // The bench clock, 6.12 MHz, made here rather than by an XSPICE source, so that its ticks
  // never reach the solver: d_cosim runs the model's timed events up to each accepted time
  // point only. Low at 0, it rises at (k + 1/2) periods (timescale 1ns/1fs from the build).
  reg clk;
  initial begin
    clk = 1'b0;
    forever #(81.69934640522876) clk = ~clk;
  end

  rotep_ctrl controller (
    .CLK    (clk),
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
