// Self-checking Icarus bench of lortherm_logic with a behavioural comparator

`timescale 1ns / 1ps

module tb_lortherm_logic;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp;
  logic p, done, pre;
  logic [5:0] trim;

  logic cmp_pwm = 1'b0;
  int target;
  int trial_count = 0;
  logic [10:1] flips = '0;
  int passed = 0;
  int failed = 0;

  lortherm_logic dut (.*);

  // The stand-in comparator stays high while the trim code is below the target, so the
  // search must end on target - 1 (or 0 for a target of 0). A set bit of flips inverts its
  // answer in that trial (counted from 1 by the pre-set pulses), as noise would.
  assign cmp = done ? cmp_pwm : ((int'(trim) < target) ^ flips[trial_count]);

  always @(posedge pre or negedge rst_n)
    if (!rst_n) trial_count <= 0;
    else trial_count <= trial_count + 1;

  always #500 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL target %0d: %s", target, what);
    end
  endtask

  task automatic calibrate(input int code_target, input int expected = -1);
    int cycles, pre_cycles, pre_pulses;
    bit pre_seen;

    target = code_target;
    rst_n = 1'b0;
    #2300;
    check(done === 1'b0 && pre === 1'b0 && p === 1'b0 && trim === 6'd0, "outputs in reset");

    // release between clock edges
    @(negedge clk);
    #100 rst_n = 1'b1;
    cycles = 0;
    pre_cycles = 0;
    pre_pulses = 0;
    pre_seen = 1'b0;
    while (done !== 1'b1 && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
      check(p === 1'b0, "p low before done");
      if (pre === 1'b1) begin
        pre_cycles++;
        if (!pre_seen) pre_pulses++;
      end
      pre_seen = (pre === 1'b1);
    end

    check(cycles == 321, $sformatf("done at cycle %0d", cycles));
    check(pre_pulses == 10 && pre_cycles == 40,
          $sformatf("pre %0d pulses, %0d clocks", pre_pulses, pre_cycles));
    if (expected < 0) expected = target > 0 ? target - 1 : 0;
    check(int'(trim) == expected, $sformatf("code %0d, not %0d", trim, expected));

    // calibration state holds with the gated clock
    repeat (20) @(posedge clk);
    check(done === 1'b1 && pre === 1'b0 && int'(trim) == expected, "state after done");
  endtask

  task automatic run_pwm;
    logic p_before;

    for (int edge_count = 0; edge_count < 8; edge_count++) begin
      p_before = p;
      #7300 cmp_pwm = 1'b1;
      #10;
      check(p === ~p_before, "p toggles on cmp rise");
      #5100 cmp_pwm = 1'b0;
      #10;
      check(p === ~p_before, "p holds on cmp fall");
    end
  endtask

  initial begin
    for (int code = 0; code <= 64; code += (code < 4 || code > 60) ? 1 : 7) begin
      calibrate(code);
      run_pwm();
      cmp_pwm = 1'b0;
    end

    // Trials 5 to 7 decide bit 1 and 8 to 10 bit 0 by majority: one wrong answer in
    // either is outvoted, two of bit 0's flip it, and a wrong answer in a single trial
    // (bit 2, trial 4) stands.
    for (int trial = 5; trial <= 10; trial++) begin
      flips = '0;
      flips[trial] = 1'b1;
      calibrate(46);
    end
    flips = 10'b01_1000_0000;
    calibrate(46, 44);
    flips = 10'b10_1000_0000;
    calibrate(45, 45);
    flips = 10'b00_0000_1000;
    calibrate(46, 43);
    flips = '0;

    calibrate(23);
    run_pwm();
    rst_n = 1'b0;
    #1;
    check(p === 1'b0 && done === 1'b0 && trim === 6'd0, "asynchronous reset after done");

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic: %0d checks failed", failed);
    $finish;
  end

endmodule
