`timescale 1ns / 1ps

module rotep_ctrl_tb;

  localparam real HALF_PERIOD = 81.7;
  localparam int TICKS = 72;
  localparam int RESET_TICKS = 9 * 72;
  localparam int CHOP_WINDOW = 16384;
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
  longint first_window;
  int     windows;
  bit     reference135 [0:32767];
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
  endtask

  task automatic capture_mode(logic [8:0] mode);
    mode_test = mode[8];
    mode_long = mode[7];
    mode_code = mode[6:0];
    windows = mode_long ? 32768 : 128;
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
    longint window;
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
        end else if (tick == 18 && edge_index >= first_window) begin
          window = (edge_index - first_window) / TICKS;
          if (window == windows) begin
            done_now = 1'b1;
            result = count45;
            start_reset(edge_index);
          end else begin
            if (window == 0) begin
              reference135[0] = 1'b0;
              count45 = 0;
            end else begin
              reference135[window] = last_decision ^ (window >= CHOP_WINDOW);
            end
            if (!reference135[window])
              count45++;
          end
        end

        if (tick == 0) begin
          window = (edge_index + 18 - first_window) / TICKS;
          invert_now = edge_index + 18 >= first_window
                       && window >= CHOP_WINDOW && window < windows;
        end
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
    bit use135;
    int delay;
    value = '0;
    value.pd = 1'b1;
    value.intrst = 1'b1;
    value.dout = result;
    value.done = done_now;
    if (awake && EN) begin
      tick = tick_at(edge_index);
      converting = edge_index >= first_window;
      use135 = converting ? reference135[(edge_index - first_window) / TICKS] : 1'b0;
      delay = (mode_code > 71) ? 71 : mode_code;
      value.pd = 1'b0;
      value.heat = !mode_test && drive_at(edge_index);
      value.ch2p = tick < 36;
      value.chp = use135 ? (tick >= 45 || tick <= 8) : (tick >= 27 && tick <= 62);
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
  // test square wave feeds the integrator directly in test mode.
  int      integrator = 0;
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
      integrator += CHP ? input_sign : -input_sign;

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

  localparam int SHORT = (9 + 128 + 2) * 72;
  localparam int LONG = (9 + 32768 + 2) * 72;

  initial begin
    int start;

    cycles(5);
    RST_N = 1'b1;
    cycles(20);

    // normal conversions and restart after DONE
    EN = 1'b1;
    wait_done(SHORT, "first conversion");
    expect_result(76, 80, "normal, 80 degrees");
    wait_done(SHORT, "restart after DONE");
    expect_result(76, 80, "normal, second conversion");

    random_decisions = 1'b1;
    wait_done(SHORT, "random decisions");
    expect_result(1, 128, "normal, random decisions");
    random_decisions = 1'b0;

    // abort by EN falling, twice
    cycles(20 * 72);
    EN = 1'b0;
    cycles(50);
    EN = 1'b1;
    expect_no_done(12 * 72, "EN abort");
    EN = 1'b0;
    cycles(3);
    EN = 1'b1;
    wait_done(SHORT, "restart after EN abort");
    expect_result(76, 80, "normal after EN abort");

    // abort by LEN changing, twice
    cycles(30 * 72);
    LEN = 1'b1;
    expect_no_done(40 * 72, "LEN abort");
    LEN = 1'b0;
    wait_done(SHORT, "restart after LEN abort");
    expect_result(76, 80, "normal after LEN abort");

    // CODE is ignored outside test mode
    cycles(50 * 72);
    CODE = 7'd33;
    wait_done(SHORT, "CODE change outside test mode");
    expect_result(76, 80, "normal with CODE changed");

    // abort by TEST, then by CODE in test mode
    cycles(40 * 72);
    TEST = 1'b1;
    CODE = 7'd18;
    wait_done(SHORT, "restart after TEST abort");
    expect_result(62, 66, "test, CODE 18");
    cycles(60 * 72);
    CODE = 7'd12;
    wait_done(SHORT, "restart after CODE abort");
    expect_result(104, 109, "test, CODE 12");
    // abort in the integrator reset
    cycles(5 * 72);
    TEST = 1'b0;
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

    // EN dropped with the clock stopped, heater high and low
    cycles(30 * 72);
    @(posedge HEAT);
    cycles(10);
    drop_enable_stopped("EN low with the heater high");
    EN = 1'b1;
    cycles(30 * 72);
    @(negedge HEAT);
    cycles(10);
    drop_enable_stopped("EN low with the heater low");
    EN = 1'b1;
    wait_done(SHORT, "restart after stopped clock");
    expect_result(76, 80, "normal after stopped clock");

    // test mode over the chop inversion
    EN = 1'b0;
    TEST = 1'b1;
    LEN = 1'b1;
    CODE = 7'd12;
    cycles(10);
    EN = 1'b1;
    wait_done(LONG, "test, CODE 12, 32768 windows");
    expect_result(27299, 27314, "test, CODE 12, 32768 windows");
    CODE = 7'd18;
    wait_done(LONG, "test, CODE 18, 32768 windows");
    expect_result(16377, 16391, "test, CODE 18, 32768 windows");
    CODE = 7'd24;
    wait_done(LONG, "test, CODE 24, 32768 windows");
    expect_result(5454, 5469, "test, CODE 24, 32768 windows");

    // normal mode over the chop inversion
    TEST = 1'b0;
    wait_done(LONG, "normal, 32768 windows");
    expect_result(20017, 20032, "normal, 32768 windows");

    EN = 1'b0;
    cycles(10);
    $display("logic bench: %0d checks, %0d DONE strobes", checks, done_seen);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
