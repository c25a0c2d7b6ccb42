`timescale 1ps/1ps

module lms (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [8:0] start_gain,
  input  logic       enable,
  input  logic       train,
  input  logic       tdc_bit,
  input  logic [6:0] cancel_code,
  output logic [8:0] gain
);

  localparam int FRACTION = 6;

  logic [8+FRACTION:0] level;
  logic [8+FRACTION:0] step;
  logic [9+FRACTION:0] raised;
  logic [9+FRACTION:0] lowered;
  logic signed [13:0]  summed;
  logic signed [13:0]  previous;
  logic signed [13:0]  next_sum;

  // an eighth of a code a cycle while training, then 1/64
  assign step    = train ? (15'd1 << (FRACTION - 3)) : 15'd1;
  assign raised  = {1'b0, level} + {1'b0, step};
  assign lowered = {1'b0, level} - {1'b0, step};
  assign gain    = level[8+FRACTION:FRACTION];

  // the divider's error is shaped to high frequencies, which the modulator's signal transfer passes
  // poorly, so the bit follows the error's running sum rather than the error. the sum leaks 1/64 a
  // cycle to drop its mean, and the code is the error negated
  assign next_sum = summed - 14'($signed(cancel_code)) - (summed >>> 6);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level    <= '0;
      summed   <= '0;
      previous <= '0;
    end else begin
      summed   <= next_sum;
      previous <= summed;
      if (load)
        level <= {start_gain, {FRACTION{1'b0}}};
      else if (enable && previous != 0) begin
        // a bit that follows the sum of the error one window back means the cancellation is short
        if (tdc_bit == (previous > 0))
          level <= raised[9+FRACTION] ? '1 : raised[8+FRACTION:0];
        else
          level <= lowered[9+FRACTION] ? '0 : lowered[8+FRACTION:0];
      end
    end
  end

endmodule
