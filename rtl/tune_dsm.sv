`timescale 1ps/1ps

module tune_dsm (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [17:0] word,
  output logic [9:0]  code
);

  logic [7:0]  first;
  logic [7:0]  second;
  logic        second_carry;
  logic [8:0]  first_sum;
  logic [8:0]  second_sum;
  logic [10:0] level;

  // mash 1-1 on the eight fraction bits
  assign first_sum  = {1'b0, first} + {1'b0, word[7:0]};
  assign second_sum = {1'b0, second} + {1'b0, first_sum[7:0]};

  // level is the code plus one, so that the step of -1 stays unsigned
  assign level = {1'b0, word[17:8]} + first_sum[8] + second_sum[8] + 1'b1 - second_carry;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first        <= '0;
      second       <= '0;
      second_carry <= 1'b0;
      code         <= '0;
    end else begin
      first        <= first_sum[7:0];
      second       <= second_sum[7:0];
      second_carry <= second_sum[8];
      if (level == 0)
        code <= '0;
      else if (level > 11'd1024)
        code <= '1;
      else
        code <= 10'(level - 1'b1);
    end
  end

endmodule
