// PWM phase flip-flop, toggled by every rising cmp edge once calibration is done

module phase_seq (
    input  logic cmp,
    input  logic done,
    output logic p
);

  // done serves as the asynchronous reset, so p is held low throughout calibration.
  // rst_n still clears p at once because it clears done asynchronously.
  always_ff @(posedge cmp or negedge done)
    if (!done) p <= 1'b0;
    else p <= ~p;

endmodule
