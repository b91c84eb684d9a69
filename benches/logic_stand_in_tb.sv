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
  int passed = 0;
  int failed = 0;

  lortherm_logic dut (.*);

  // The stand-in comparator stays high while the trim code is below the target, so the
  // search must end on target - 1 (or 0 for a target of 0).
  assign cmp = done ? cmp_pwm : (int'(trim) < target);

  always #500 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL target %0d: %s", target, what);
    end
  endtask

  task automatic calibrate(input int code_target);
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

    check(cycles == 305, $sformatf("done at cycle %0d", cycles));
    check(pre_pulses == 6 && pre_cycles == 24,
          $sformatf("pre %0d pulses, %0d clocks", pre_pulses, pre_cycles));
    check(int'(trim) == (target > 0 ? target - 1 : 0), $sformatf("code %0d", trim));

    // calibration state holds with the gated clock
    repeat (20) @(posedge clk);
    check(done === 1'b1 && pre === 1'b0 && int'(trim) == (target > 0 ? target - 1 : 0),
          "state after done");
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
