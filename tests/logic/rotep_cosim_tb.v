`timescale 1ns / 1ps

module rotep_cosim_tb;

  reg  [15:0] din = 16'd0;
  wire [24:0] dout;
  integer     rises = 0;
  integer     count;

  rotep_cosim dut (.din(din), .dout(dout));

  always @(posedge dut.controller.CLK)
    rises = rises + 1;

  task half_tick(input integer number);
    reg [3:0] wrapped;
    begin
      wrapped = number;
      din[15:12] = wrapped ^ (wrapped >> 1);
      #10;
    end
  endtask

  initial begin
    // in reset every count is taken
    half_tick(1);
    half_tick(2);
    half_tick(3);
    half_tick(4);
    din[11] = 1'b1;
    #10;

    // rejected steps pass counts again
    half_tick(5);
    half_tick(6);
    half_tick(5);
    half_tick(6);
    half_tick(7);
    half_tick(6);
    half_tick(7);
    half_tick(8);

    // across the wrap of the count
    for (count = 9; count < 40; count = count + 1)
      half_tick(count);

    $display("rises = %0d", rises);
    $finish;
  end

endmodule
