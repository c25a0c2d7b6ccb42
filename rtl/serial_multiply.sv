`timescale 1ps/1ps

module serial_multiply (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic signed [25:0] multiplicand,
  input  logic [15:0]        multiplier,
  output logic               busy,
  output logic signed [41:0] product
);

  logic [15:0]        remaining;
  logic signed [41:0] shifted;
  logic [4:0]         count;

  // one multiplier bit a cycle, lowest first
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining <= '0;
      shifted   <= '0;
      count     <= '0;
      busy      <= 1'b0;
      product   <= '0;
    end else if (start) begin
      remaining <= multiplier;
      shifted   <= 42'(multiplicand);
      count     <= 5'd16;
      busy      <= 1'b1;
      product   <= '0;
    end else if (busy) begin
      if (remaining[0])
        product <= product + shifted;
      remaining <= remaining >> 1;
      shifted   <= shifted <<< 1;
      count     <= count - 1'b1;
      busy      <= count != 5'd1;
    end
  end

endmodule
