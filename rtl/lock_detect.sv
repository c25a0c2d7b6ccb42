`timescale 1ps/1ps

module lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic tdc_bit,
  input  logic overload,
  output logic block_done,
  output logic aligned,
  output logic steady,
  output logic window_done,
  output logic settled
);

  logic [5:0] cycle;
  logic [1:0] filled;
  logic [6:0] block_ones;
  logic [6:0] block_total;
  logic [6:0] past [3];
  logic [8:0] window_total;
  logic       block_overload;
  logic       block_calm;
  logic [2:0] calm_blocks;

  assign block_total  = block_ones + tdc_bit;
  assign window_total = 9'(block_total) + 9'(past[0]) + 9'(past[1]) + 9'(past[2]);

  // a block is calm with its bit mean within 0.5, 16 to 48 ones, and no overload reset of the tdc
  assign block_calm = block_total >= 7'd16 && block_total <= 7'd48 && !block_overload && !overload;

  // a bit mean within 0.8 over 64 cycles is 7 to 57 ones, within 0.25 over 64 cycles 24 to 40 ones, and
  // within 0.25 over the last four blocks 96 to 160. the window settles only if each of its blocks is calm,
  // since a total near zero can hide blocks of one sign each
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle          <= '0;
      filled         <= '0;
      block_ones     <= '0;
      past[0]        <= '0;
      past[1]        <= '0;
      past[2]        <= '0;
      block_overload <= 1'b0;
      calm_blocks    <= '0;
      block_done     <= 1'b0;
      aligned        <= 1'b0;
      steady         <= 1'b0;
      window_done    <= 1'b0;
      settled        <= 1'b0;
    end else if (clear) begin
      cycle          <= '0;
      filled         <= '0;
      block_ones     <= '0;
      past[0]        <= '0;
      past[1]        <= '0;
      past[2]        <= '0;
      block_overload <= 1'b0;
      calm_blocks    <= '0;
      block_done     <= 1'b0;
      aligned        <= 1'b0;
      steady         <= 1'b0;
      window_done    <= 1'b0;
      settled        <= 1'b0;
    end else begin
      cycle       <= cycle + 1'b1;
      block_done  <= &cycle;
      window_done <= (&cycle) & (&filled);
      if (&cycle) begin
        block_ones     <= '0;
        block_overload <= 1'b0;
        past[0]        <= block_total;
        past[1]        <= past[0];
        past[2]        <= past[1];
        calm_blocks    <= {calm_blocks[1:0], block_calm};
        if (!(&filled))
          filled <= filled + 1'b1;
        aligned    <= block_total >= 7'd7 && block_total <= 7'd57 && !block_overload && !overload;
        steady     <= block_total >= 7'd24 && block_total <= 7'd40;
        settled    <= (&filled) && window_total >= 9'd96 && window_total <= 9'd160 && block_calm
                      && (&calm_blocks);
      end else begin
        block_ones     <= block_total;
        block_overload <= block_overload | overload;
      end
    end
  end

endmodule
