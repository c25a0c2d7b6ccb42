`timescale 1ps/1ps

module accumulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tdc_bit,
  input  logic [15:0] gain,
  input  logic signed [15:0] slope,
  input  logic        load,
  input  logic [25:0] preset,
  output logic [25:0] value
);

  logic signed [27:0] step;
  logic signed [27:0] moved;
  logic [25:0]        next_value;

  // the bit's step plus the fed-forward slope
  assign step  = (tdc_bit ? $signed({12'b0, gain}) : -$signed({12'b0, gain})) + 28'(slope);
  assign moved = $signed({2'b0, value}) + step;

  // saturate at both ends
  assign next_value = moved[27] ? '0 : (moved[26] ? '1 : moved[25:0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      value <= '0;
    else if (load)
      value <= preset;
    else
      value <= next_value;
  end

endmodule
