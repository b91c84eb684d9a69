// Runs the model through reset, calibration and eight PWM periods, and prints D
`timescale 1ns / 1ps

module model_tb;

  parameter real TEMP_C = 27.0;
  parameter real VG0 = 1.17;
  parameter real VBE1_R = 0.61;
  parameter real ETA = 3.5;
  parameter real RATIO = 8.0;
  parameter real RATIO_TC = 0.0;
  parameter real C1 = 3e-12;
  parameter real TR = 300.15;
  parameter real CL1 = 0.14e-12;
  parameter real CL2 = 0.2e-12;
  parameter real IC1 = 100e-9;
  parameter real IC2 = 100e-9;
  parameter real V1_0 = 0.0;
  parameter real V2_0 = 0.0;
  parameter real DV1 = 0.0;
  parameter real DV2 = 0.0;
  parameter real VOS = 0.0;
  parameter real STEP = 0.2e-3;
  parameter real TD1 = 0.1e-6;
  parameter real TD2 = 1.0e-6;
  parameter int HOLD_CODE = -1;
  parameter int PERIODS = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pwm, done;
  logic [5:0] trim;
  realtime rise, fall, first_rise, done_time;
  real high_time = 0.0;
  realtime released;

  lortherm_pwm_model #(
      .TEMP_C(TEMP_C),
      .VG0(VG0),
      .VBE1_R(VBE1_R),
      .ETA(ETA),
      .TR(TR),
      .RATIO(RATIO),
      .RATIO_TC(RATIO_TC),
      .C1(C1),
      .CL1(CL1),
      .CL2(CL2),
      .IC1(IC1),
      .IC2(IC2),
      .V1_0(V1_0),
      .V2_0(V2_0),
      .DV1(DV1),
      .DV2(DV2),
      .VOS(VOS),
      .STEP(STEP),
      .TD1(TD1),
      .TD2(TD2),
      .HOLD_CODE(HOLD_CODE)
  ) dut (
      .CLK(clk),
      .RST_N(rst_n),
      .PWM(pwm),
      .DONE(done),
      .TRIM(trim)
  );

  always #500 clk = ~clk;

  // a model whose phases never end must still stop, without a D
  initial begin
    #5ms;
    $display("the model gave no %0d periods within 5 ms", PERIODS);
    $finish;
  end

  initial begin
    #5100 rst_n = 1'b1;
    released = $realtime;
    @(posedge done) done_time = $realtime;

    // periods from one rising PWM edge to the next
    @(posedge pwm) first_rise = $realtime;
    rise = first_rise;
    repeat (PERIODS) begin
      @(negedge pwm) fall = $realtime;
      high_time += fall - rise;
      @(posedge pwm) rise = $realtime;
    end

    // rising clock edges from the release up to the one that sets done
    $display("cal_cycles = %0d", $rtoi((done_time - released) / 1000.0) + 1);
    $display("trim_code = %0d", trim);
    $display("d_pct = %.6f", 100.0 * high_time / (rise - first_rise));
    $display("period_us = %.6f", (rise - first_rise) / PERIODS / 1000.0);
    $finish;
  end

endmodule
