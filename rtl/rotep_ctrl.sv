module rotep_ctrl #(
  parameter int RESET_PERIODS = 3
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        TEST,
  input  logic [6:0]  CODE,
  input  logic        LEN,
  input  logic        CMP,
  output logic        PD,
  output logic        HEAT,
  output logic        CHP,
  output logic        CH2P,
  output logic        INTRST,
  output logic        CMPCLK,
  output logic        TSEL,
  output logic        TSQ,
  output logic [15:0] DOUT,
  output logic        DONE
);

  localparam logic [6:0] LAST_TICK = 7'd71;
  localparam logic [6:0] HALF_TICKS = 7'd36;
  localparam logic [6:0] STROBE_TICK = 7'd16;
  localparam logic [6:0] DECIDE_TICK = 7'd17;
  localparam logic [6:0] WINDOW_TICK = 7'd18;
  localparam logic [13:0] SHORT_LAST = 14'd63;
  localparam logic [13:0] LONG_LAST = 14'd16383;
  localparam int MIDDLE_PERIODS = 2;
  localparam int PERIOD_BITS = $clog2((RESET_PERIODS > MIDDLE_PERIODS ? RESET_PERIODS : MIDDLE_PERIODS) + 1);

  // enable synchroniser
  // EN low clears the whole sequencer at once, so a radio may stop the clock
  // right after dropping EN. Release is synchronous, two edges later.
  logic enable_n;
  logic enable_meta;
  logic enable_sync;

  assign enable_n = RST_N & EN;

  always_ff @(posedge CLK or negedge enable_n) begin
    if (!enable_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // mode synchroniser
  logic [8:0] mode_meta;
  logic [8:0] mode_sync;
  logic       test_in;
  logic       long_in;
  logic [6:0] code_in;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      mode_meta <= '0;
      mode_sync <= '0;
    end else begin
      mode_meta <= {TEST, LEN, CODE};
      mode_sync <= mode_meta;
    end
  end

  assign {test_in, long_in, code_in} = mode_sync;

  // sequencer state
  logic                   converting;
  logic                   second;
  logic [6:0]             tick;
  logic [PERIOD_BITS-1:0] periods;
  logic [13:0]            window;
  logic [15:0]            ones;
  logic                   decision;
  logic                   use135;
  logic                   invert;
  logic                   invert_last;
  logic                   test_mode;
  logic                   long_mode;
  logic [6:0]             code;

  logic                   converting_next;
  logic                   second_next;
  logic [6:0]             tick_next;
  logic [PERIOD_BITS-1:0] periods_next;
  logic [13:0]            window_next;
  logic [15:0]            ones_next;
  logic                   decision_next;
  logic                   use135_next;
  logic                   invert_next;
  logic                   invert_last_next;
  logic                   test_next;
  logic                   long_next;
  logic [6:0]             code_next;
  logic                   finish;

  logic                   window_start;
  logic                   period_start;
  logic                   abort;
  logic [13:0]            last_window;
  logic [PERIOD_BITS-1:0] reset_last;

  assign last_window = long_mode ? LONG_LAST : SHORT_LAST;
  assign reset_last = second ? PERIOD_BITS'(MIDDLE_PERIODS) : PERIOD_BITS'(RESET_PERIODS);
  assign abort = (test_in != test_mode) || (long_in != long_mode)
                 || (test_mode && code_in != code);

  always_comb begin
    converting_next  = converting;
    second_next      = second;
    periods_next     = periods;
    window_next      = window;
    ones_next        = ones;
    decision_next    = decision;
    use135_next      = use135;
    invert_next      = invert;
    invert_last_next = invert_last;
    test_next        = test_mode;
    long_next        = long_mode;
    code_next        = test_mode ? code : code_in;
    finish           = 1'b0;

    tick_next = (tick == LAST_TICK) ? 7'd0 : tick + 7'd1;
    window_start = (tick_next == WINDOW_TICK);
    period_start = (tick_next == 7'd0);

    if (tick_next == DECIDE_TICK)
      decision_next = CMP;

    // restart with the first half's reset
    // A restart that falls between window starts gets one extra partial
    // period, so the reset always spans RESET_PERIODS full periods.
    if (abort) begin
      converting_next = 1'b0;
      second_next     = 1'b0;
      periods_next    = window_start ? PERIOD_BITS'(1) : '0;
      use135_next     = 1'b0;
      test_next       = test_in;
      long_next       = long_in;
      code_next       = code_in;
    end else if (window_start) begin
      if (!converting) begin
        if (periods == reset_last) begin
          converting_next = 1'b1;
          window_next     = '0;
          use135_next     = 1'b0;
          ones_next       = second ? ones + 16'd1 : 16'd1;
        end else begin
          periods_next = periods + PERIOD_BITS'(1);
        end
      end else if (window == last_window) begin
        finish          = second;
        converting_next = 1'b0;
        second_next     = !second;
        periods_next    = PERIOD_BITS'(1);
        use135_next     = 1'b0;
      end else begin
        window_next = window + 14'd1;
        use135_next = decision ^ invert;
        ones_next   = ones + {15'd0, ~(decision ^ invert)};
      end
    end

    // heater inversion
    // It follows the half at the next tick 0, so the heater keeps whole
    // half-periods and has inverted 90 ticks before the middle reset ends.
    if (period_start) begin
      invert_last_next = invert;
      invert_next = second_next;
    end
  end

  // output decode for the coming tick
  logic [6:0] code_limited;
  logic [6:0] delayed_tick;
  logic       delayed_invert;
  logic       heat_next;
  logic       chp_next;
  logic       ch2p_next;
  logic       cmpclk_next;
  logic       tsq_next;

  assign code_limited = (code_next > LAST_TICK) ? LAST_TICK : code_next;

  always_comb begin
    if (tick_next >= code_limited) begin
      delayed_tick   = tick_next - code_limited;
      delayed_invert = invert_next;
    end else begin
      delayed_tick   = tick_next + (LAST_TICK + 7'd1) - code_limited;
      delayed_invert = invert_last_next;
    end

    heat_next   = !test_next && ((tick_next < HALF_TICKS) ^ invert_next);
    ch2p_next   = tick_next < HALF_TICKS;
    cmpclk_next = tick_next == STROBE_TICK;
    tsq_next    = test_next && ((delayed_tick < HALF_TICKS) ^ delayed_invert);

    if (use135_next)
      chp_next = tick_next >= 7'd45 || tick_next <= 7'd8;
    else
      chp_next = tick_next >= 7'd27 && tick_next <= 7'd62;
  end

  // sequencer registers
  // The reset value of tick makes the first edge after wake-up a window
  // start, so the first reset also spans RESET_PERIODS full periods.
  logic awake;
  logic heat_drive;

  always_ff @(posedge CLK or negedge enable_sync) begin
    if (!enable_sync) begin
      awake       <= 1'b0;
      converting  <= 1'b0;
      second      <= 1'b0;
      tick        <= DECIDE_TICK;
      periods     <= '0;
      window      <= '0;
      ones        <= '0;
      decision    <= 1'b0;
      use135      <= 1'b0;
      invert      <= 1'b0;
      invert_last <= 1'b0;
      test_mode   <= 1'b0;
      long_mode   <= 1'b0;
      code        <= '0;
      heat_drive  <= 1'b0;
      CHP         <= 1'b0;
      CH2P        <= 1'b0;
      INTRST      <= 1'b1;
      CMPCLK      <= 1'b0;
      TSEL        <= 1'b0;
      TSQ         <= 1'b0;
    end else begin
      awake       <= 1'b1;
      converting  <= converting_next;
      second      <= second_next;
      tick        <= tick_next;
      periods     <= periods_next;
      window      <= window_next;
      ones        <= ones_next;
      decision    <= decision_next;
      use135      <= use135_next;
      invert      <= invert_next;
      invert_last <= invert_last_next;
      test_mode   <= test_next;
      long_mode   <= long_next;
      code        <= code_next;
      heat_drive  <= heat_next;
      CHP         <= chp_next;
      CH2P        <= ch2p_next;
      INTRST      <= !converting_next;
      CMPCLK      <= cmpclk_next;
      TSEL        <= test_next;
      TSQ         <= tsq_next;
    end
  end

  // result
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      DOUT <= '0;
      DONE <= 1'b0;
    end else begin
      DONE <= finish;
      if (finish)
        DOUT <= ones;
    end
  end

  // power-down and heater gating
  // Both follow EN without a clock, because the radio may gate the clock
  // when it drops EN.
  assign PD   = !(EN && awake);
  assign HEAT = EN && heat_drive;

endmodule
