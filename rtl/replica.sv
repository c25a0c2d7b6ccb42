`timescale 1ps/1ps

module replica (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [20:0] target,
  input  logic        faster,
  input  logic        slower,
  output logic [5:0]  alpha,
  output logic [20:0] word
);

  localparam logic [5:0] ALPHA_RESET = 6'd22;

  logic [26:0]        scaled;
  logic signed [27:0] first_difference;
  logic signed [27:0] second_difference;
  logic signed [33:0] first_product;
  logic [26:0]        first;
  logic [26:0]        second;
  logic [26:0]        rounded;

  assign scaled            = {target, 6'b0};
  assign first_difference  = $signed({1'b0, scaled}) - $signed({1'b0, first});
  assign second_difference = $signed({1'b0, first}) - $signed({1'b0, second});
  assign first_product     = first_difference * $signed({1'b0, alpha});

  // the tune path's two poles with the running core on vtune, near 35 and 5 ns at tt: the first with a trimmed
  // coefficient that starts at 22/64, the second fixed at 31/32 a cycle.
  // a difference below one output LSB is closed at once, so that a held word is met exactly
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= '0;
      second <= '0;
    end else if (!enable) begin
      first  <= scaled;
      second <= scaled;
    end else begin
      if (first_difference > -28'sd64 && first_difference < 28'sd64)
        first <= scaled;
      else
        first <= 27'($signed({1'b0, first}) + (first_product >>> 6));
      if (second_difference > -28'sd64 && second_difference < 28'sd64)
        second <= first;
      else
        second <= 27'($signed({1'b0, second}) + second_difference - (second_difference >>> 5));
    end
  end

  // the top code cannot carry, since the word stays below 32
  assign rounded = second + 27'd32;
  assign word    = 21'(rounded >> 6);

  // coefficient, 64 for one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      alpha <= ALPHA_RESET;
    else if (faster && alpha != 6'd63)
      alpha <= alpha + 1'b1;
    else if (slower && alpha != 6'd1)
      alpha <= alpha - 1'b1;
  end

endmodule
