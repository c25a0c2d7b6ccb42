`timescale 1ps/1ps

module overload #(
  // the modulator's sample-level model gives runs of at most 13 equal bits up to the stable input,
  // 17 with the integrators' gain spread, and trips 30 to 35 cycles after a step beyond full scale
  parameter int RUN_LIMIT = 24
) (
  input  logic clk,
  input  logic rst_n,
  input  logic hold,
  input  logic tdc_bit,
  output logic reset
);

  localparam int WIDTH = $clog2(RUN_LIMIT + 1);

  logic             previous;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] run;

  // run of equal bits up to this one
  assign run = (tdc_bit == previous) ? count + 1'b1 : WIDTH'(1);

  // one cycle of reset, then the count starts again
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= 1'b0;
      count    <= '0;
      reset    <= 1'b0;
    end else begin
      previous <= tdc_bit;
      if (hold) begin
        count <= '0;
        reset <= 1'b0;
      end else if (run == WIDTH'(RUN_LIMIT)) begin
        count <= '0;
        reset <= 1'b1;
      end else begin
        count <= run;
        reset <= 1'b0;
      end
    end
  end

endmodule
