`timescale 1ps/1ps

module prop_fir (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       tdc_bit,
  output logic [7:0] ptap
);

  always_ff @(posedge clk or negedge rst_n) begin
    // half the taps start high, so the oscillator starts at the centre of the proportional step
    if (!rst_n)
      ptap <= 8'b0101_0101;
    else if (hold)
      ptap <= 8'b0101_0101;
    else
      ptap <= {ptap[6:0], tdc_bit};
  end

endmodule
