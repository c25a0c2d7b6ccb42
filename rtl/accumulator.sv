module accumulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        tdc_bit,
  input  logic [15:0] gain,
  input  logic        load,
  input  logic [25:0] preset,
  output logic [25:0] value
);

  logic [26:0] raised;
  logic [26:0] lowered;
  logic [25:0] next_value;

  assign raised  = {1'b0, value} + {11'b0, gain};
  assign lowered = {1'b0, value} - {11'b0, gain};

  // saturate at both ends
  assign next_value = tdc_bit ? (raised[26] ? '1 : raised[25:0]) : (lowered[26] ? '0 : lowered[25:0]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      value <= '0;
    else if (load)
      value <= preset;
    else
      value <= next_value;
  end

endmodule
