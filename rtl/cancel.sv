module cancel (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic signed [17:0] phase_error,
  output logic        [6:0]  code
);

  logic signed [17:0] biased;
  logic signed [8:0]  rounded;
  logic signed [8:0]  negated;

  // round(64 e) with e in units of 2^-16
  assign biased  = phase_error + 18'sd512;
  assign rounded = 9'(biased >>> 10);
  assign negated = -rounded;

  // the phase error comes from the divider clock, whose edge lies within 1 ns of the
  // reference's rising edge in lock, so the falling edge samples it about 2 ns after it settles.
  // before lock the edges drift and a torn code can last one cycle.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else if (negated > 9'sd63)
      code <= 7'd63;
    else
      code <= negated[6:0];
  end

endmodule
