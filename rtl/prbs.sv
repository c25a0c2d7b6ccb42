`timescale 1ps/1ps

module prbs (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic dither
);

  logic [14:0] state;

  // x^15 + x^14 + 1, period 32767
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= '1;
      dither <= 1'b0;
    end else begin
      if (enable)
        state <= {state[13:0], state[14] ^ state[13]};
      dither <= enable & state[14];
    end
  end

endmodule
