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
  localparam int FILTER_FRACTION = 8;
  localparam int FILTER_BITS = 8 + FILTER_FRACTION;

  logic [8+FRACTION:0]           level;
  logic [8+FRACTION:0]           step;
  logic [8+FRACTION:0]           scaled;
  logic [15:0]                   trained;
  logic [9+FRACTION:0]           raised;
  logic [9+FRACTION:0]           lowered;
  logic signed [FILTER_BITS-1:0] error;
  logic signed [FILTER_BITS-1:0] first;
  logic signed [FILTER_BITS-1:0] second;
  logic signed [FILTER_BITS-1:0] third;
  logic [2:0]                    bits;
  logic                          middle_agree;
  logic                          outer_agree;
  logic                          smoothed;

  // while training the step is a share of the gain, so that every corner converges in the same number of
  // cycles. it starts at 1/512 of the gain and halves after 8192, 16384 and 32768 cycles of training,
  // because the bit carries so little of the residual that a step fast enough to pull in from 30% off
  // leaves the gain wandering by 4%. otherwise it is 1/64 of a code
  assign scaled  = trained[15] ? level >> 12 : trained[14] ? level >> 11 : trained[13] ? level >> 10 : level >> 9;
  assign step    = train && scaled != 0 ? scaled : 15'd1;
  assign raised  = {1'b0, level} + {1'b0, step};
  assign lowered = {1'b0, level} - {1'b0, step};
  assign gain    = level[8+FRACTION:FRACTION];

  // the code is the divider's error negated and scaled by the gain
  assign error = -(FILTER_BITS'($signed(cancel_code)) <<< FILTER_FRACTION);

  // the bit through (1 + 1/z)^3, which removes the modulator's tone at half the reference. its sign is
  // that of the middle pair when they agree, else of the outer pair, and there is none when both differ
  assign middle_agree = bits[0] == bits[1];
  assign outer_agree  = tdc_bit == bits[2];
  assign smoothed     = middle_agree ? bits[0] : tdc_bit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      level   <= '0;
      first   <= '0;
      second  <= '0;
      third   <= '0;
      bits    <= '0;
      trained <= '0;
    end else begin
      bits   <= {bits[1:0], tdc_bit};
      // three poles of 1/4, a low pass matched to the tdc modulator's signal transfer, whose response
      // to the error peaks about six cycles late. the extra fraction bits keep the truncation's bias far
      // below the filtered error, whose sign alone drives the update
      first  <= first + ((error - first) >>> 2);
      second <= second + ((first - second) >>> 2);
      third  <= third + ((second - third) >>> 2);
      if (load)
        trained <= '0;
      else if (enable && train && !trained[15])
        trained <= trained + 1'b1;
      if (load)
        level <= {start_gain, {FRACTION{1'b0}}};
      else if (enable && third != 0 && (middle_agree || outer_agree)) begin
        // a bit that follows the filtered error means the cancellation is short
        if (smoothed == (third > 0))
          level <= raised[9+FRACTION] ? '1 : raised[8+FRACTION:0];
        else
          level <= lowered[9+FRACTION] ? '0 : lowered[8+FRACTION:0];
      end
    end
  end

endmodule
