// Digital part of the front end: the trim search on the 1 MHz clock, then the PWM phase.
// sar_cal runs on a gated copy of clk that stops once done is asserted, so in PWM mode
// only the clock gate itself sees the clock. phase_seq is clocked by cmp alone and holds
// p low until done.

module lortherm_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       p,
    output logic       done,
    output logic       pre,
    output logic [5:0] trim
);

  logic sar_clk;

  clock_gate sar_gate (
      .clk,
      .enable(!done),
      .gated_clk(sar_clk)
  );

  sar_cal sar (
      .clk(sar_clk),
      .rst_n,
      .cmp,
      .trim,
      .pre,
      .done
  );

  phase_seq phase (
      .cmp,
      .done,
      .p
  );

endmodule
