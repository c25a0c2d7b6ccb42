`timescale 1ps/1ps

module mash11 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         word_integer,
  input  logic [15:0]        word_fraction,
  input  logic               longer,
  input  logic               shorter,
  output logic               started,
  output logic [3:0]         mod,
  output logic signed [17:0] phase_error
);

  logic [15:0] first;
  logic [15:0] second;
  logic        second_carry;
  logic [16:0] first_sum;
  logic [16:0] second_sum;
  logic [6:0]  level;
  logic [3:0]  modulus;

  assign first_sum  = {1'b0, first} + {1'b0, word_fraction};
  assign second_sum = {1'b0, second} + {1'b0, first_sum[15:0]};

  // level is the modulus plus one, so that the step of -1 stays unsigned
  assign level = {2'b0, word_integer} + first_sum[16] + second_sum[16] + 1'b1 - second_carry;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first        <= '0;
      second       <= '0;
      second_carry <= 1'b0;
      started      <= 1'b0;
      modulus      <= '0;
      phase_error  <= '0;
    end else begin
      first        <= first_sum[15:0];
      second       <= second_sum[15:0];
      second_carry <= second_sum[16];
      started      <= 1'b1;

      // a word outside 17 to 29 clamps the modulus, and then the phase error no longer tracks the divider
      if (level < 7'd17)
        modulus <= '0;
      else if (level > 7'd32)
        modulus <= '1;
      else
        modulus <= 4'(level - 7'd17);

      // sum of (M - N) in VCO periods, with 16 fraction bits
      phase_error <= $signed({1'b0, second_sum[16], 16'b0}) - $signed({2'b0, first_sum[15:0]});
    end
  end

  // slip
  // a slip moves the modulus and not the phase error, because it is a real move of the phase that
  // the loop must see. it is added after the register, for the one divider cycle that the
  // synchronizer's pulse lasts, so that the move reaches the detector on the cycle where the
  // sequencer clears the tdc, which a register here would miss by one. the sum settles long before
  // the divider takes it a cycle later. a slip at either end of the range is dropped, where the
  // phase error no longer tracks the divider anyway
  assign mod = (longer && !shorter && modulus != 4'd15) ? modulus + 1'b1
             : (shorter && !longer && modulus != 4'd0) ? modulus - 1'b1 : modulus;

endmodule
