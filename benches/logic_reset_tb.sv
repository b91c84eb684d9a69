// Reset test: RST_N asserted at seeded random points in every state of the logic

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int ROUNDS = 8;

  typedef enum int {
    SETTLE,
    PRE_HIGH,
    PRE_LOW,
    FINISH,
    FIRST_PHASE,
    P_LOW,
    P_HIGH,
    PHASE_EDGE,
    STATES
  } state_t;

  typedef enum int {
    PWM_OUT,
    DONE_OUT,
    TRIM_OUT,
    PRE_OUT,
    CMP_OUT,
    OUTPUTS
  } output_t;

  string STATE_NAMES[STATES] = '{
      "settle", "trial, pre high", "trial, pre low", "finish", "first phase after done",
      "PWM, p low", "PWM, p high", "phase edge, CMP high"
  };
  string OUTPUT_NAMES[OUTPUTS] = '{"PWM", "DONE", "TRIM", "pre", "cmp"};

  logic clk = 1'b0;
  logic rst_n;
  logic pwm, done;
  logic [5:0] trim;

  int seed = 12345;
  bit armed = 1'b0;
  logic [OUTPUTS-1:0] wrong = '0;
  string name = "power-on";
  int unknown_outputs = 0;
  int points = 0;
  int points_in[STATES];
  real vos = 0.0;

  always #500 clk = ~clk;

  lortherm_pwm_model dut (
      .CLK(clk),
      .RST_N(rst_n),
      .PWM(pwm),
      .DONE(done),
      .TRIM(trim)
  );

  function automatic int pick(input int low, input int high);
    return low + int'($urandom(seed) % (high - low + 1));
  endfunction

  // a delay from low to high in ns, to 1 ps
  function automatic real pick_ns(input real low, input real high);
    return pick(int'(low * 1e3), int'(high * 1e3)) * 1e-3;
  endfunction

  // nearest code to 31.5 - VOS/STEP, ties to the lower code, clamped to the trim range
  function automatic int rule_code(input real offset);
    real ideal;
    ideal = 31.5 - offset / dut.STEP;
    if (ideal <= 0.5) return 0;
    if (ideal >= 63.5) return 63;
    return int'($ceil(ideal - 0.5));
  endfunction

  // Each output is counted once per reset point, however often it is found wrong.
  task automatic flag(input output_t which, input string what);
    if (!wrong[which]) $display("WRONG %s at %s: %s", OUTPUT_NAMES[which], name, what);
    wrong[which] = 1'b1;
  endtask

  always @(pwm, done, trim, dut.pre, dut.cmp)
    if (armed) begin
      if ($isunknown(pwm)) flag(PWM_OUT, "unknown or floating");
      if ($isunknown(done)) flag(DONE_OUT, "unknown or floating");
      if ($isunknown(trim)) flag(TRIM_OUT, "unknown or floating");
      if ($isunknown(dut.pre)) flag(PRE_OUT, "unknown or floating");
      if ($isunknown(dut.cmp)) flag(CMP_OUT, "unknown or floating");
    end

  task automatic expect_reset(input string when, input bit cmp_low);
    if (pwm !== 1'b0) flag(PWM_OUT, {"not low ", when});
    if (done !== 1'b0) flag(DONE_OUT, {"not low ", when});
    if (trim !== 6'd0) flag(TRIM_OUT, {"not 0 ", when});
    if (dut.pre !== 1'b0) flag(PRE_OUT, {"not low ", when});
    if (cmp_low ? dut.cmp !== 1'b0 : $isunknown(dut.cmp)) flag(CMP_OUT, {"wrong ", when});
  endtask

  // Reset with a new offset for 1 ns to 3 us. cmp falls at once and then decides on code 0,
  // so it is held to 0 only at the start. The release is moved off the rising clock edges.
  task automatic pulse_reset();
    real phase;

    rst_n = 1'b0;
    vos = pick_ns(-5.5, 5.5) * 1e-3;
    dut.vos = vos;
    #1;
    expect_reset("1 ns into reset", 1'b1);
    #(pick_ns(0.0, 3000.0));
    expect_reset("at the end of reset", 1'b0);
    phase = $realtime - 1000.0 * $floor($realtime / 1000.0);
    if (phase > 497.0 && phase < 503.0) #6;
    rst_n = 1'b1;
  endtask

  // calibration after the release, then two rising CMP edges in PWM mode
  task automatic follow();
    int cycles, pre_clocks, pre_pulses;
    logic pre_before, level;
    bit seen;

    cycles = 0;
    pre_clocks = 0;
    pre_pulses = 0;
    pre_before = 1'b0;
    while (done !== 1'b1 && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
      if (done !== 1'b1 && pwm !== 1'b0) flag(PWM_OUT, "high before DONE");
      if (dut.pre === 1'b1) begin
        pre_clocks++;
        if (pre_before !== 1'b1) pre_pulses++;
      end
      pre_before = dut.pre;
    end

    if (cycles != 321) flag(DONE_OUT, $sformatf("high at clock %0d after release, not 321", cycles));
    if (trim !== 6'(rule_code(vos)))
      flag(TRIM_OUT, $sformatf("code %0d after calibration, the rule gives %0d", trim, rule_code(vos)));
    if (pre_pulses != 10 || pre_clocks != 40)
      flag(PRE_OUT, $sformatf("%0d pulses for %0d clocks, not 10 for 40", pre_pulses, pre_clocks));

    repeat (2) begin
      level = pwm;
      seen = 1'b0;
      fork
        begin
          @(posedge dut.cmp);
          seen = 1'b1;
        end
        #60_000;
      join_any
      disable fork;
      if (!seen) flag(CMP_OUT, "no rising edge in 60 us of PWM mode");
      #1;
      if (seen && pwm !== !level) flag(PWM_OUT, "did not toggle on a rising CMP");
    end
  endtask

  // bring the logic to a random point of the state; a wrong level there counts too
  task automatic reach(input state_t state);
    int bit_trial;

    if (state <= FIRST_PHASE) pulse_reset();

    case (state)
      SETTLE: repeat (pick(1, 79)) @(posedge clk);
      PRE_HIGH: repeat (80 + 24 * pick(0, 9) + pick(0, 3)) @(posedge clk);
      PRE_LOW: repeat (80 + 24 * pick(0, 9) + pick(4, 23)) @(posedge clk);
      FINISH: repeat (320) @(posedge clk);
      FIRST_PHASE: @(posedge done);
      P_LOW: @(negedge pwm);
      P_HIGH: @(posedge pwm);
      PHASE_EDGE: @(pwm);
      default: ;
    endcase

    case (state)
      FIRST_PHASE, P_LOW: #(pick_ns(1.0, 18_000.0));
      P_HIGH: #(pick_ns(1.0, 14_000.0));
      PHASE_EDGE: #(pick_ns(1.0, 99.0));
      default: #(pick_ns(1.0, 999.0));
    endcase

    case (state)
      SETTLE, PRE_LOW, FINISH: if (dut.pre !== 1'b0) flag(PRE_OUT, "not low at the reset point");
      PRE_HIGH: if (dut.pre !== 1'b1) flag(PRE_OUT, "not high at the reset point");
      P_LOW, FIRST_PHASE: if (pwm !== 1'b0) flag(PWM_OUT, "not low at the reset point");
      P_HIGH: if (pwm !== 1'b1) flag(PWM_OUT, "not high at the reset point");
      PHASE_EDGE: if (dut.cmp !== 1'b1) flag(CMP_OUT, "not high at the reset point");
      default: ;
    endcase
    if (done !== (state >= FIRST_PHASE)) flag(DONE_OUT, "wrong at the reset point");
  endtask

  task automatic close_point();
    unknown_outputs += $countones(wrong);
    wrong = '0;
    points++;
  endtask

  initial begin
    // Power-on: RST_N falls from unknown at 1 ns. A low initial value would make no event,
    // and the flops would then reset only at the first clock edge.
    vos = 1.3e-3;
    dut.vos = vos;
    #1 rst_n = 1'b0;
    #1;
    armed = 1'b1;
    expect_reset("1 ns after power-on", 1'b1);
    #2800;
    expect_reset("at the end of reset", 1'b0);
    rst_n = 1'b1;
    follow();
    close_point();

    for (int round = 0; round < ROUNDS; round++)
      for (int state = 0; state < STATES; state++) begin
        name = $sformatf("%s, round %0d", STATE_NAMES[state], round);
        reach(state_t'(state));
        name = {name, " (after the reset)"};
        pulse_reset();
        follow();
        close_point();
        points_in[state]++;
      end

    foreach (points_in[state]) $display("reset points in %s: %0d", STATE_NAMES[state], points_in[state]);
    $display("reset_points = %0d", points);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #1s;
    $display("logic_reset_tb: watchdog at 1 s of simulated time");
    $finish;
  end

endmodule
