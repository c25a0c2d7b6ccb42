`timescale 1ps/1ps

module cancel (
  input  logic               clk_ref,
  input  logic               rst_n,
  input  logic signed [17:0] phase_error,
  input  logic        [8:0]  gain,
  output logic        [6:0]  code
);

  logic signed [27:0] scaled;
  logic signed [27:0] biased;
  logic signed [9:0]  rounded;
  logic signed [9:0]  negated;

  // round(64 e g / 256) with e in units of 2^-16 and a gain of 256 for one
  assign scaled  = phase_error * $signed({1'b0, gain});
  assign biased  = scaled + 28'sd131072;
  assign rounded = 10'(biased >>> 18);
  assign negated = -rounded;

  // the phase error comes from the divider clock, whose edge lies within 1 ns of the
  // reference's rising edge in lock, so the falling edge samples it about 2 ns after it settles.
  // before lock the edges drift and a torn code can last one cycle.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      code <= '0;
    else if (negated > 10'sd63)
      code <= 7'd63;
    else if (negated < -10'sd64)
      code <= 7'h40;
    else
      code <= negated[6:0];
  end

endmodule
