`timescale 1ns / 1ps

module rotep_ctrl_tb;

  localparam real HALF_PERIOD = 81.7;
  localparam int TICKS = 72;
  localparam int RESET_PERIODS = 3;
  localparam int RESET_TICKS = RESET_PERIODS * 72;
  localparam int MIDDLE_TICKS = 2 * 72;
  localparam int ETF_LAG = 16;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN = 1'b0;
  logic        TEST = 1'b0;
  logic [6:0]  CODE = 7'd0;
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

  // clock that can be stopped low
  bit clock_run = 1'b1;

  always begin
    #(HALF_PERIOD);
    if (clock_run || CLK)
      CLK = ~CLK;
  end

  // reference model
  // It works from the edge count since wake-up and the tick tables, not from
  // the controller's counters.
  int     enable_edges;
  bit     awake;
  longint edge_index;
  bit     mode_test;
  bit     mode_long;
  int     mode_code;
  logic [8:0] mode_stage1;
  logic [8:0] mode_stage2;
  int     half_windows;
  longint first_window;
  longint middle_start;
  longint second_window;
  longint done_edge;
  bit     reference135;
  int     count45;
  bit     last_decision;
  bit     invert_now;
  bit     drive_history [0:127];
  bit     done_now;
  logic [15:0] result;

  function automatic int tick_at(longint position);
    longint phase;
    phase = (18 + position) % TICKS;
    if (phase < 0)
      phase += TICKS;
    return int'(phase);
  endfunction

  function automatic bit drive_at(longint position);
    if (position < 0)
      return tick_at(position) < 36;
    return drive_history[position % 128];
  endfunction

  function automatic longint next_window_start(longint position);
    longint start;
    start = position;
    while (tick_at(start) != 18)
      start++;
    return start;
  endfunction

  task automatic start_reset(longint position);
    first_window = next_window_start(position) + RESET_TICKS;
    middle_start = first_window + half_windows * TICKS;
    second_window = middle_start + MIDDLE_TICKS;
    done_edge = second_window + half_windows * TICKS;
    reference135 = 1'b0;
  endtask

  function automatic bit in_half(longint position);
    return (position >= first_window && position < middle_start)
           || (position >= second_window && position < done_edge);
  endfunction

  task automatic capture_mode(logic [8:0] mode);
    mode_test = mode[8];
    mode_long = mode[7];
    mode_code = mode[6:0];
    half_windows = mode_long ? 16384 : 64;
  endtask

  always @(negedge EN or negedge RST_N) begin
    awake = 1'b0;
    enable_edges = 0;
  end

  always @(negedge RST_N) begin
    result = '0;
    done_now = 1'b0;
    mode_stage1 = '0;
    mode_stage2 = '0;
  end

  always @(posedge CLK) begin
    logic [8:0] mode_seen;
    int tick;
    if (RST_N) begin
      done_now = 1'b0;
      mode_seen = mode_stage2;
      mode_stage2 = mode_stage1;
      mode_stage1 = {TEST, LEN, CODE};

      if (EN && !awake) begin
        enable_edges++;
        if (enable_edges == 3) begin
          awake = 1'b1;
          edge_index = 0;
          invert_now = 1'b0;
          capture_mode(mode_seen);
          start_reset(0);
        end
      end else if (awake) begin
        edge_index++;
        tick = tick_at(edge_index);

        if (tick == 17)
          last_decision = CMP;

        if (mode_seen[8] != mode_test || mode_seen[7] != mode_long
            || (mode_test && mode_seen[6:0] != mode_code)) begin
          capture_mode(mode_seen);
          start_reset(edge_index);
        end else if (tick == 18 && edge_index == done_edge) begin
          done_now = 1'b1;
          result = count45;
          start_reset(edge_index);
        end else if (tick == 18) begin
          if (edge_index == first_window)
            count45 = 0;
          if (!in_half(edge_index))
            reference135 = 1'b0;
          else if (edge_index == first_window || edge_index == second_window)
            reference135 = 1'b0;
          else
            reference135 = last_decision ^ (edge_index > middle_start);
          if (in_half(edge_index) && !reference135)
            count45++;
        end

        // the heater follows the half at tick 0
        if (tick == 0)
          invert_now = edge_index > middle_start && edge_index < done_edge;
      end

      if (awake)
        drive_history[edge_index % 128] = (tick_at(edge_index) < 36) ^ invert_now;
    end
  end

  // expected outputs
  typedef struct packed {
    logic        pd;
    logic        heat;
    logic        chp;
    logic        ch2p;
    logic        intrst;
    logic        cmpclk;
    logic        tsel;
    logic        tsq;
    logic [15:0] dout;
    logic        done;
  } outputs_t;

  function automatic outputs_t expected();
    outputs_t value;
    int tick;
    bit converting;
    int delay;
    value = '0;
    value.pd = 1'b1;
    value.intrst = 1'b1;
    value.dout = result;
    value.done = done_now;
    if (awake && EN) begin
      tick = tick_at(edge_index);
      converting = in_half(edge_index);
      delay = (mode_code > 71) ? 71 : mode_code;
      value.pd = 1'b0;
      value.heat = !mode_test && drive_at(edge_index);
      value.ch2p = tick < 36;
      value.chp = reference135 ? (tick >= 45 || tick <= 8) : (tick >= 27 && tick <= 62);
      value.cmpclk = tick == 16;
      value.intrst = !converting;
      value.tsel = mode_test;
      value.tsq = mode_test && drive_at(edge_index - delay);
    end
    return value;
  endfunction

  // output check
  longint checks = 0;
  int     failures = 0;
  int     reported = 0;

  task automatic compare(string name, logic [15:0] actual, logic [15:0] wanted);
    checks++;
    if (actual !== wanted) begin
      failures++;
      if (reported < 20) begin
        reported++;
        $display("mismatch at %0t ns: %s is %0h, model %0h (edge %0d, tick %0d)",
                 $time, name, actual, wanted, edge_index, tick_at(edge_index));
      end
    end
  endtask

  task automatic check_outputs();
    outputs_t want;
    want = expected();
    compare("PD", PD, want.pd);
    compare("HEAT", HEAT, want.heat);
    compare("CHP", CHP, want.chp);
    compare("CH2P", CH2P, want.ch2p);
    compare("INTRST", INTRST, want.intrst);
    compare("CMPCLK", CMPCLK, want.cmpclk);
    compare("TSEL", TSEL, want.tsel);
    compare("TSQ", TSQ, want.tsq);
    compare("DOUT", DOUT, want.dout);
    compare("DONE", DONE, want.done);
  endtask

  // checks sit half way between the falling edge, where stimuli change, and
  // the next rising edge
  always @(negedge CLK) begin
    #(HALF_PERIOD / 2);
    check_outputs();
  end

  // behavioural readout driving CMP
  // The ETF stands in as the heater drive delayed by ETF_LAG ticks, and the
  // test square wave feeds the integrator directly in test mode. The signal
  // is scaled by 8 so that dc_offset can model an unchopped current of a
  // fraction of it.
  int      integrator = 0;
  int      dc_offset = 0;
  bit      heat_line [0:127];
  longint  clock_count = 0;
  bit      random_decisions = 1'b0;
  logic [15:0] lfsr = 16'hace1;

  always @(negedge CLK) begin
    int input_sign;
    heat_line[clock_count % 128] = HEAT;
    if (TSEL)
      input_sign = TSQ ? 1 : -1;
    else if (clock_count >= ETF_LAG)
      input_sign = heat_line[(clock_count - ETF_LAG) % 128] ? 1 : -1;
    else
      input_sign = -1;
    clock_count++;

    if (INTRST)
      integrator = 0;
    else
      integrator += 8 * (CHP ? input_sign : -input_sign) + dc_offset;

    if (CMPCLK) begin
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      CMP = random_decisions ? lfsr[0] : integrator > 0;
    end
  end

  // sequence helpers
  int done_seen = 0;

  always @(posedge CLK)
    if (DONE)
      done_seen++;

  task automatic cycles(int count);
    repeat (count) @(negedge CLK);
  endtask

  task automatic fail(string message);
    failures++;
    checks++;
    $display("failed: %s at %0t ns", message, $time);
  endtask

  task automatic wait_done(int limit, string label);
    int start;
    int waited;
    start = done_seen;
    waited = 0;
    while (done_seen == start && waited < limit) begin
      @(negedge CLK);
      waited++;
    end
    if (done_seen == start)
      fail({"no DONE in ", label});
  endtask

  task automatic expect_result(int low, int high, string label);
    checks++;
    if (DOUT < low || DOUT > high) begin
      failures++;
      $display("failed: %s gave DOUT %0d, outside %0d to %0d", label, DOUT, low, high);
    end else begin
      $display("%s: DOUT %0d", label, DOUT);
    end
  endtask

  task automatic expect_no_done(int count, string label);
    int start;
    start = done_seen;
    cycles(count);
    if (done_seen != start)
      fail({"DONE after ", label});
  endtask

  // DONE time, counted from the first rising edge that samples EN high
  task automatic time_done(int wanted, string label);
    int edges;
    edges = 0;
    do begin
      @(posedge CLK);
      #1;
      edges++;
    end while (!DONE && edges <= wanted + 1);
    checks++;
    if (!DONE || edges - 1 != wanted) begin
      failures++;
      $display("failed: %s gave DONE %0d cycles after EN, model %0d", label, edges - 1, wanted);
    end else begin
      $display("%s: DONE %0d cycles after EN", label, edges - 1);
    end
    // let done_seen count this strobe before the next wait_done
    cycles(2);
  endtask

  // positions in the model's conversion
  task automatic wait_edge(longint position);
    while (!awake || edge_index < position)
      @(negedge CLK);
  endtask

  task automatic into_first_half(int windows);
    wait_edge(first_window + windows * TICKS + 30);
  endtask

  task automatic into_middle(int ticks);
    wait_edge(middle_start + ticks);
  endtask

  task automatic into_second_half(int windows);
    wait_edge(second_window + windows * TICKS + 30);
  endtask

  // restart after an abort
  // INTRST must stay high for the whole first reset, and the first window
  // after it must see the heater, or TSQ in test mode, in normal polarity.
  task automatic expect_restart(string label);
    int high;
    int delay;
    bit ch2p_line [0:143];
    bit heat_line_seen [0:143];
    bit tsq_line [0:143];
    bit test_seen;
    high = 0;
    while (high < RESET_TICKS + 80 && (high < 3 || INTRST)) begin
      cycles(1);
      high++;
    end
    checks++;
    if (high < RESET_TICKS || high >= RESET_TICKS + 80) begin
      failures++;
      $display("failed: %s held INTRST for %0d cycles", label, high);
    end

    for (int step = 0; step < 144; step++) begin
      ch2p_line[step] = CH2P;
      heat_line_seen[step] = HEAT;
      tsq_line[step] = TSQ;
      cycles(1);
    end
    test_seen = TSEL;
    delay = (CODE > 71) ? 71 : int'(CODE);
    for (int step = 72; step < 144; step++) begin
      checks++;
      if (test_seen ? (tsq_line[step] != ch2p_line[step - delay] || heat_line_seen[step])
                    : heat_line_seen[step] != ch2p_line[step]) begin
        failures++;
        $display("failed: %s restarted with the heater drive inverted", label);
        break;
      end
    end
  endtask

  // EN dropped for a few cycles with the clock running
  task automatic drop_enable(int low_cycles, string label);
    EN = 1'b0;
    cycles(low_cycles);
    EN = 1'b1;
    expect_restart(label);
  endtask

  // clock stopped, EN dropped
  task automatic drop_enable_stopped(string label);
    clock_run = 1'b0;
    #1000;
    EN = 1'b0;
    #1;
    checks++;
    if (PD !== 1'b1 || HEAT !== 1'b0) begin
      failures++;
      $display("failed: %s left PD %b, HEAT %b", label, PD, HEAT);
    end
    check_outputs();
    #1000;
    check_outputs();
    clock_run = 1'b1;
    cycles(20);
  endtask

  localparam int SHORT_DONE = 2 + (RESET_PERIODS + 64 + 2 + 64) * TICKS;
  localparam int LONG_DONE = 2 + (RESET_PERIODS + 16384 + 2 + 16384) * TICKS;
  localparam int SHORT = SHORT_DONE + 2 * TICKS;
  localparam int LONG = LONG_DONE + 2 * TICKS;

  initial begin
    cycles(5);
    RST_N = 1'b1;
    cycles(20);

    // normal conversions and restart after DONE
    EN = 1'b1;
    time_done(SHORT_DONE, "first conversion");
    expect_result(76, 80, "normal, 80 degrees");
    wait_done(SHORT, "restart after DONE");
    expect_result(76, 80, "normal, second conversion");

    random_decisions = 1'b1;
    wait_done(SHORT, "random decisions");
    expect_result(1, 128, "normal, random decisions");
    random_decisions = 1'b0;

    // unchopped offset of 1/8 of the signal, cancelled by the two halves
    dc_offset = 1;
    wait_done(SHORT, "unchopped offset");
    expect_result(76, 80, "normal, unchopped offset");
    dc_offset = -1;
    wait_done(SHORT, "negative unchopped offset");
    expect_result(76, 80, "normal, negative unchopped offset");
    dc_offset = 0;

    // EN dropped in the first half, then in the first reset
    into_first_half(20);
    drop_enable(50, "EN low in the first half");
    wait_edge(first_window - 100);
    drop_enable(3, "EN low in the first reset");
    wait_done(SHORT, "restart after EN low");
    expect_result(76, 80, "normal after EN low");

    // EN dropped in the middle reset, before and after the heater inverts
    into_middle(30);
    drop_enable(5, "EN low in the middle reset, heater normal");
    into_middle(100);
    drop_enable(5, "EN low in the middle reset, heater inverted");
    wait_done(SHORT, "restart after EN low in the middle reset");
    expect_result(76, 80, "normal after EN low in the middle reset");

    // EN dropped in the second half
    into_second_half(30);
    drop_enable(7, "EN low in the second half");
    wait_done(SHORT, "restart after EN low in the second half");
    expect_result(76, 80, "normal after EN low in the second half");

    // LEN changed in the first half and back in the new reset
    into_first_half(30);
    LEN = 1'b1;
    expect_restart("LEN changed in the first half");
    LEN = 1'b0;
    expect_restart("LEN changed back");
    wait_done(SHORT, "restart after LEN changed");
    expect_result(76, 80, "normal after LEN changed");

    // LEN changed in the middle reset
    into_middle(60);
    LEN = 1'b1;
    cycles(10);
    LEN = 1'b0;
    expect_restart("LEN changed in the middle reset");
    wait_done(SHORT, "restart after LEN changed in the middle reset");
    expect_result(76, 80, "normal after LEN changed in the middle reset");

    // CODE is ignored outside test mode
    into_second_half(10);
    CODE = 7'd33;
    wait_done(SHORT, "CODE changed outside test mode");
    expect_result(76, 80, "normal with CODE changed");

    // TEST set in the second half, then CODE changed in the second half
    into_second_half(40);
    TEST = 1'b1;
    CODE = 7'd18;
    expect_restart("TEST set in the second half");
    wait_done(SHORT, "restart after TEST set");
    expect_result(62, 66, "test, CODE 18");
    into_second_half(20);
    CODE = 7'd12;
    expect_restart("CODE changed in the second half");
    wait_done(SHORT, "restart after CODE changed");
    expect_result(104, 109, "test, CODE 12");

    // CODE changed in the middle reset, TEST cleared in the first reset
    into_middle(110);
    CODE = 7'd24;
    expect_restart("CODE changed in the middle reset");
    wait_done(SHORT, "restart after CODE changed in the middle reset");
    expect_result(19, 24, "test, CODE 24");
    cycles(TICKS);
    TEST = 1'b0;
    expect_restart("TEST cleared in the first reset");
    wait_done(SHORT, "restart after TEST cleared");
    expect_result(76, 80, "normal after test mode");

    // CODE above 71 clamps to 71
    TEST = 1'b1;
    CODE = 7'd71;
    wait_done(2 * SHORT, "CODE 71");
    expect_result(0, 128, "test, CODE 71");
    CODE = 7'd100;
    wait_done(2 * SHORT, "CODE 100");
    expect_result(0, 128, "test, CODE 100");
    CODE = 7'd127;
    wait_done(2 * SHORT, "CODE 127");
    expect_result(0, 128, "test, CODE 127");
    TEST = 1'b0;
    CODE = 7'd0;
    wait_done(2 * SHORT, "back to normal");

    // EN dropped with the clock stopped, heater high in the first half and
    // low in the second
    into_first_half(20);
    @(posedge HEAT);
    cycles(10);
    drop_enable_stopped("EN low with the heater high");
    EN = 1'b1;
    expect_restart("EN back after the heater high");
    into_second_half(20);
    @(negedge HEAT);
    cycles(10);
    drop_enable_stopped("EN low with the heater low");
    EN = 1'b1;
    expect_restart("EN back after the heater low");
    wait_done(SHORT, "restart after stopped clock");
    expect_result(76, 80, "normal after stopped clock");

    // test mode over both long halves
    EN = 1'b0;
    TEST = 1'b1;
    LEN = 1'b1;
    CODE = 7'd12;
    cycles(10);
    EN = 1'b1;
    time_done(LONG_DONE, "test, CODE 12, 2 x 16384 windows");
    expect_result(27299, 27314, "test, CODE 12, 2 x 16384 windows");
    CODE = 7'd18;
    wait_done(LONG, "test, CODE 18, 2 x 16384 windows");
    expect_result(16377, 16391, "test, CODE 18, 2 x 16384 windows");
    CODE = 7'd24;
    wait_done(LONG, "test, CODE 24, 2 x 16384 windows");
    expect_result(5454, 5469, "test, CODE 24, 2 x 16384 windows");

    // normal mode over both long halves
    TEST = 1'b0;
    wait_done(LONG, "normal, 2 x 16384 windows");
    expect_result(20017, 20032, "normal, 2 x 16384 windows");

    EN = 1'b0;
    cycles(10);
    $display("logic bench: %0d checks, %0d DONE strobes", checks, done_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
