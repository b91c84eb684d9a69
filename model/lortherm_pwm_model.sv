// Real-number model of the lortherm-pwm front end around the same RTL that runs in silicon.
// The analog part computes each phase's length from the ramp and comparator equations and
// raises cmp when the ramp has crossed VBE1 plus the comparator's trip point and the crossing
// delay has passed. During calibration both inputs sit on VBE1, so a trial ends in cmp high
// exactly when the trip point at the trial code (with the half-LSB cell on) is below zero.

`timescale 1ns / 1ps

module lortherm_pwm_model #(
    parameter real TEMP_C = 27.0,

    // VBE1(T) = VG0 - (VG0 - VBE1_R) T/TR - ETA (kT/q) ln(T/TR)
    parameter real VG0    = 1.17,
    parameter real VBE1_R = 0.61,
    parameter real ETA    = 3.5,
    parameter real TR     = 300.15,

    // dVBE(T) = (kT/q) (ln(RATIO) + RATIO_TC (T - TR)), RATIO near 8 for Q2's eight emitters.
    // On transistors ln(RATIO) grows with T by about 4e-4 per K, hence RATIO_TC.
    parameter real RATIO    = 8.0,
    parameter real RATIO_TC = 0.0,

    // ramps: S1 = IC1/(C1 + CL1) from V1_0 towards VBE1, S2 = IC2/(M C1 + CL2) from VBE2 + V2_0.
    // M is the design's count of C1 units in C2; CL1 and CL2 are the loads beside the drawn capacitors.
    parameter real C1   = 3e-12,
    parameter real M    = 8.5,
    parameter real CL1  = 0.14e-12,
    parameter real CL2  = 0.2e-12,
    parameter real IC1  = 100e-9,
    parameter real IC2  = 100e-9,
    parameter real V1_0 = 0.0,
    parameter real V2_0 = 0.0,

    // VBE1's rise as the C1 and C2 ramps near it
    parameter real DV1 = 0.0,
    parameter real DV2 = 0.0,

    // trip point VTH(code) = VOS + (code - 31.5) STEP, and the crossing delays
    parameter real VOS  = 0.0,
    parameter real STEP = 0.2e-3,
    parameter real TD1  = 0.1e-6,
    parameter real TD2  = 1.0e-6,

    // cmp falls this long after a phase change, and a trial decides this long after pre
    parameter real TD_FALL   = 0.1e-6,
    parameter real TD_DECIDE = 2.0e-6,

    // a code from 0 to 63 replaces the logic's trim in PWM mode, as the transistor run locked it
    parameter int HOLD_CODE = -1
) (
    input  logic       CLK,
    input  logic       RST_N,
    output logic       PWM,
    output logic       DONE,
    output logic [5:0] TRIM
);

  logic p, done, pre, cmp;
  logic [5:0] trim;

  lortherm_logic logic_part (
      .clk(CLK),
      .rst_n(RST_N),
      .cmp,
      .p,
      .done,
      .pre,
      .trim
  );

  assign PWM = p;
  assign DONE = done;
  assign TRIM = trim;

  localparam real K_OVER_Q = 8.617333e-5;
  localparam real SECOND = 1e9;  // time unit is 1 ns

  // a bench may change these while the model runs
  real vos = VOS;
  real temp_c = TEMP_C;

  int generation = 0;

  function automatic real vth(input int trim_code, input bit half);
    vth = vos + (real'(trim_code) - 31.5) * STEP - (half ? STEP / 2.0 : 0.0);
  endfunction

  function automatic real vbe1();
    real kelvin;
    kelvin = temp_c + 273.15;
    vbe1 = VG0 - (VG0 - VBE1_R) * kelvin / TR - ETA * K_OVER_Q * kelvin * $ln(kelvin / TR);
  endfunction

  function automatic real dvbe();
    real kelvin;
    kelvin = temp_c + 273.15;
    dvbe = K_OVER_Q * kelvin * ($ln(RATIO) + RATIO_TC * (kelvin - TR));
  endfunction

  // In t2 the load beside C2 takes its share of IC2 to ground, so Q2 carries less and
  // VBE2 sits lower than with all of IC2.
  function automatic real q2_share();
    q2_share = K_OVER_Q * (temp_c + 273.15) * $ln(1.0 + CL2 / (M * C1));
  endfunction

  function automatic int pwm_code();
    pwm_code = HOLD_CODE >= 0 ? HOLD_CODE : int'(trim);
  endfunction

  // phase lengths from the P edge to the rising cmp
  function automatic real t1();
    t1 = (vbe1() + DV1 + vth(pwm_code(), 1'b0) - V1_0) * (C1 + CL1) / IC1 + TD1;
  endfunction

  function automatic real t2();
    t2 = (dvbe() + q2_share() + DV2 + vth(pwm_code(), 1'b0) - V2_0) * (M * C1 + CL2) / IC2 + TD2;
  endfunction

  // cmp falls, then takes its decision; an event that comes first cancels both.
  // Icarus shares the frame of one task between two forks, so each event forks once.
  task automatic drive(input int mine, input real fall, input real decide, input bit level);
    #(fall * SECOND);
    if (mine == generation) cmp = 1'b0;
    if (decide > fall) begin
      #((decide - fall) * SECOND);
      if (mine == generation) cmp = level;
    end
  endtask

  task automatic launch(input int mine, input real fall, input real decide, input bit level);
    fork
      drive(mine, fall, decide, level);
    join_none
  endtask

  initial cmp = 1'b0;

  always @(p, done, pre, trim, vos, temp_c) begin
    generation++;
    if (!done) launch(generation, 0.0, pre ? 0.0 : TD_DECIDE, vth(int'(trim), 1'b1) < 0.0);
    else launch(generation, TD_FALL, p ? t2() : t1(), 1'b1);
  end

endmodule
