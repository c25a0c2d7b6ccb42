`timescale 1ps/1ps

module edge_counter (
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       rst_n,
  output logic [9:0] count
);

  logic [9:0] divided;
  logic [9:0] gray;
  logic [9:0] gray_meta;
  logic [9:0] gray_ref;

  // divider edges, gray coded on the divider clock
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      divided <= '0;
      gray    <= '0;
    end else begin
      divided <= divided + 1'b1;
      gray    <= (divided + 1'b1) ^ ((divided + 1'b1) >> 1);
    end
  end

  // the two clocks are unrelated while the loop is open, so the gray count crosses through two flops
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_ref  <= '0;
    end else begin
      gray_meta <= gray;
      gray_ref  <= gray_meta;
    end
  end

  for (genvar i = 0; i < 10; i++) begin : binary
    assign count[i] = ^(gray_ref >> i);
  end

endmodule
