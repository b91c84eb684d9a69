// Logic bench: the RTL inside the real-number model, self-checking

`timescale 1ns / 1ps

module logic_case #(
    parameter real STEP = 0.2e-3
) (
    input logic clk
);

  localparam real K_OVER_Q = 8.617333e-5;

  logic rst_n = 1'b0;
  logic pwm, done;
  logic [5:0] trim;

  int passed = 0;
  int failed = 0;
  int calibrations = 0;
  int toggles = 0;
  int cmp_edges;
  string name = "power-on";
  realtime cmp_rise = -1.0;

  lortherm_pwm_model #(.STEP(STEP)) dut (
      .CLK(clk),
      .RST_N(rst_n),
      .PWM(pwm),
      .DONE(done),
      .TRIM(trim)
  );

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  // The trial keeps its bit when VOS + (code - 32) STEP < 0, strictly, so the search ends on
  // the largest code below ideal + 1/2. That is the nearest code with ties to the lower one.
  function automatic int rule_code(input real vos);
    real ideal;
    ideal = 31.5 - vos / STEP;
    if (ideal <= 0.5) return 0;
    if (ideal >= 63.5) return 63;
    return int'($ceil(ideal - 0.5));
  endfunction

  // PWM moves only on a rising CMP once DONE is high
  always @(posedge dut.cmp) cmp_rise = $realtime;

  always @(pwm)
    if (done !== 1'b1) check(pwm === 1'b0, "PWM high before DONE");
    else check(cmp_rise == $realtime, "PWM moved without a rising CMP");

  // a reset inside the 1 ns wait clears PWM, so that edge is not judged
  always @(posedge dut.cmp) begin : toggle
    logic level;
    if (done === 1'b1 && rst_n === 1'b1) begin
      level = pwm;
      #1;
      if (rst_n === 1'b1) begin
        check(pwm === !level, "PWM did not toggle on a rising CMP");
        toggles++;
      end
    end
  end

  task automatic calibrate(input real vos, input string label);
    int cycles, pre_clocks, pre_pulses;
    logic pre_before;

    name = label;
    rst_n = 1'b0;
    dut.vos = vos;
    #2500;
    check(done === 1'b0 && pwm === 1'b0 && dut.pre === 1'b0 && trim === 6'd0, "outputs in reset");

    // release between clock edges
    @(negedge clk);
    #100 rst_n = 1'b1;
    cycles = 0;
    pre_clocks = 0;
    pre_pulses = 0;
    pre_before = 1'b0;
    while (done !== 1'b1 && cycles < 400) begin
      @(posedge clk);
      #1;
      cycles++;
      if (done !== 1'b1) check(pwm === 1'b0, "PWM low before DONE");
      if (dut.pre === 1'b1) begin
        pre_clocks++;
        if (pre_before !== 1'b1) pre_pulses++;
      end
      pre_before = dut.pre;
    end

    calibrations++;
    check(cycles == 321, $sformatf("DONE at clock %0d after release, not 321", cycles));
    check(pre_pulses == 10 && pre_clocks == 40,
          $sformatf("pre high in %0d pulses for %0d clocks, not 10 for 40", pre_pulses, pre_clocks));
  endtask

  // wait for rising CMP edges; the monitors above check PWM at each
  task automatic run_pwm(input int edges);
    cmp_edges = 0;
    fork
      repeat (edges) begin
        @(posedge dut.cmp);
        cmp_edges++;
      end
      #(edges * 60_000);
    join_any
    disable fork;
    check(cmp_edges == edges, $sformatf("%0d rising CMP edges in PWM mode, not %0d", cmp_edges, edges));
    #2;
  endtask

  // lock at an offset given as the continuous code where VTH = 0
  task automatic lock(input real ideal);
    real vos;
    int expected;

    vos = (31.5 - ideal) * STEP;
    expected = rule_code(vos);
    calibrate(vos, $sformatf("ideal code %.2f (VOS %.4f mV)", ideal, vos * 1e3));
    check(trim === 6'(expected), $sformatf("code %0d, the rule gives %0d", trim, expected));
    run_pwm(3);
  endtask

  task automatic duty(input real temp_c, input real vos);
    realtime rise, fall;
    real high, low, measured, expected, kelvin, vth, vbe1, dvbe, t1, t2;

    dut.temp_c = temp_c;
    calibrate(vos, $sformatf("D at %g C (VOS %.2f mV)", temp_c, vos * 1e3));
    check(trim === 6'(rule_code(vos)), $sformatf("code %0d, the rule gives %0d", trim, rule_code(vos)));

    // the first period starts from the last trial, so it is skipped
    @(posedge pwm);
    @(posedge pwm);
    rise = $realtime;
    high = 0.0;
    low = 0.0;
    repeat (3) begin
      @(negedge pwm);
      fall = $realtime;
      high += fall - rise;
      @(posedge pwm);
      rise = $realtime;
      low += rise - fall;
    end
    measured = high / (high + low);

    kelvin = temp_c + 273.15;
    vth = vos + (real'(trim) - 31.5) * STEP;
    vbe1 = dut.VG0 - (dut.VG0 - dut.VBE1_R) * kelvin / dut.TR
        - dut.ETA * K_OVER_Q * kelvin * $ln(kelvin / dut.TR);
    dvbe = K_OVER_Q * kelvin * ($ln(dut.RATIO) + dut.RATIO_TC * (kelvin - dut.TR));
    t1 = (vbe1 + dut.DV1 + vth - dut.V1_0) * (dut.C1 + dut.CL1) / dut.IC1
        + dut.TD1;
    t2 = (dvbe + K_OVER_Q * kelvin * $ln(1.0 + dut.CL2 / (dut.M * dut.C1)) + dut.DV2 + vth - dut.V2_0)
        * (dut.M * dut.C1 + dut.CL2) / dut.IC2 + dut.TD2;
    expected = t2 / (t1 + t2);

    $display("D at %5.1f C: model %.6f, t2/(t1+t2) %.6f (t1 %.3f us, t2 %.3f us)", temp_c, measured, expected,
             t1 * 1e6, t2 * 1e6);
    check(measured - expected < 1e-4 && expected - measured < 1e-4,
          $sformatf("D %.6f, the equation gives %.6f", measured, expected));
    dut.temp_c = dut.TEMP_C;
  endtask

endmodule

module logic_tb;

  logic clk = 1'b0;
  always #500 clk = ~clk;

  logic_case nominal (.clk);

  // STEP = 2^-12 V makes VOS and VTH exact in double arithmetic, so ties are true ties
  logic_case #(.STEP(2.0 ** -12)) exact (.clk);

  real centres[] = '{0, 1, 2, 13, 30, 31, 32, 33, 50, 61, 62, 63};
  real sides[] = '{0.0, -0.49, 0.49, -0.51, 0.51};
  real beyond[] = '{-2, -10, -50, 65, 80, 120};
  real ties[] = '{-0.5, 0.5, 1.5, 14.5, 30.5, 31.5, 32.5, 48.5, 62.5, 63.5};
  real temperatures[] = '{0.0, 27.0, 60.0, 85.0, 125.0};
  real duty_offsets[] = '{0.37e-3, -2.1e-3, 9.0e-3, 4.4e-3, -5.9e-3};

  int failures, passed;

  initial begin
    // codes in reach, on and beside the boundaries
    foreach (centres[i]) foreach (sides[j]) nominal.lock(centres[i] + sides[j]);
    nominal.calibrate(0.0, "VOS 0 (a tie)");
    nominal.check(nominal.trim === 6'd31, $sformatf("code %0d, not 31", nominal.trim));

    // beyond the trim reach
    foreach (beyond[i]) nominal.lock(beyond[i]);

    // exact ties round down
    foreach (ties[i]) exact.lock(ties[i]);

    foreach (temperatures[i]) nominal.duty(temperatures[i], duty_offsets[i]);

    failures = nominal.failed + exact.failed;
    passed = nominal.passed + exact.passed;
    $display("calibrations = %0d", nominal.calibrations + exact.calibrations);
    $display("pwm_toggles_checked = %0d", nominal.toggles + exact.toggles);
    $display("checks_passed = %0d", passed);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1s;
    $display("logic_tb: watchdog at 1 s of simulated time");
    $finish;
  end

endmodule
