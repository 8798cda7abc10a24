`timescale 1ns / 1ps

module rotep_reset_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN = 1'b1;
  logic        TEST = 1'b0;
  logic [6:0]  CODE = 7'd18;
  logic        LEN = 1'b0;
  logic        CMP = 1'b0;
  logic        PD;
  logic        HEAT;
  logic        CHP;
  logic        CH2P;
  logic        INTRST;
  logic        CMPCLK;
  logic        TSEL;
  logic        TSQ;
  logic [15:0] DOUT;
  logic        DONE;

  rotep_ctrl dut (.*);

  always #81.7 CLK = ~CLK;

  always @(posedge CMPCLK)
    CMP <= ~CMP;

  int unknowns = 0;
  int samples = 0;

  // every output bit that is X or Z counts once per sample
  task automatic sample(string label);
    logic [24:0] outputs;
    int count;
    outputs = {PD, HEAT, CHP, CH2P, INTRST, CMPCLK, TSEL, TSQ, DOUT, DONE};
    count = 0;
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index]))
        count++;
    samples++;
    unknowns += count;
    if (count > 0)
      $display("%0d unknown output bits %s: %b", count, label, outputs);
  endtask

  task automatic cycles(int count);
    repeat (count) @(negedge CLK);
  endtask

  initial begin
    int step;

    // held in reset with EN high
    cycles(3);
    sample("in reset");

    // released with EN high, through both halves and the restart
    // A step of 71 cycles moves the sample back one tick every period.
    RST_N = 1'b1;
    for (step = 1; step <= 12; step++) begin
      cycles(1);
      sample("after release");
    end
    for (step = 0; step < 140; step++) begin
      cycles(71);
      sample("in a normal conversion");
    end

    // EN low, then reset again with EN low and in test mode
    EN = 1'b0;
    cycles(3);
    sample("with EN low");
    TEST = 1'b1;
    RST_N = 1'b0;
    cycles(3);
    sample("in reset, EN low");
    RST_N = 1'b1;
    for (step = 0; step < 5; step++) begin
      cycles(1);
      sample("after release, EN low");
    end
    EN = 1'b1;
    for (step = 0; step < 140; step++) begin
      cycles(71);
      sample("in a test-mode conversion");
    end

    $display("reset test: %0d samples of 25 output bits", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
