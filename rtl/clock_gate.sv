// Glitch-free clock gate, the kit's integrated cell in synthesis

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(enable)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
