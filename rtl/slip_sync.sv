`timescale 1ps/1ps

module slip_sync (
  input  logic clk_ref,
  input  logic clk_div,
  input  logic ref_rst_n,
  input  logic div_rst_n,
  input  logic slip_up,
  input  logic slip_down,
  output logic longer,
  output logic shorter
);

  logic       up_toggle;
  logic       down_toggle;
  logic [2:0] up_sync;
  logic [2:0] down_sync;

  // one toggle a direction, so that the direction never crosses on its own. they are taken on the
  // reference's falling edge, half a cycle after the request, to keep the slip's delay short. two
  // slips of one direction must come two reference cycles apart or more, so that the divider clock
  // sees each toggle, or both are lost. the sequencer spaces them eight cycles apart
  always_ff @(negedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      up_toggle   <= 1'b0;
      down_toggle <= 1'b0;
    end else begin
      up_toggle   <= up_toggle ^ slip_up;
      down_toggle <= down_toggle ^ slip_down;
    end
  end

  // two-flop synchronizer, then one flop to find the toggle's edge. a toggle made while the divider
  // domain is still held in reset is taken once it leaves reset
  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      up_sync   <= '0;
      down_sync <= '0;
    end else begin
      up_sync   <= {up_sync[1:0], up_toggle};
      down_sync <= {down_sync[1:0], down_toggle};
    end
  end

  assign longer  = up_sync[2] ^ up_sync[1];
  assign shorter = down_sync[2] ^ down_sync[1];

endmodule
