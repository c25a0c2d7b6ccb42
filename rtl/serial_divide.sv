`timescale 1ps/1ps

module serial_divide (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [25:0] numerator,
  input  logic [9:0]  denominator,
  output logic        busy,
  output logic [25:0] quotient
);

  logic [9:0]  remainder;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [11:0] trial;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [4:0]  count;

  // restoring division, one quotient bit a cycle from the top, the numerator shifting through the quotient.
  // a trial that does not borrow is below the denominator, so its bit 10 is always clear
  assign trial = {1'b0, remainder, quotient[25]} - {2'b0, denominator};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      quotient  <= '0;
      count     <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      quotient  <= numerator;
      count     <= 5'd26;
      busy      <= 1'b1;
    end else if (busy) begin
      if (!trial[11]) begin
        remainder <= trial[9:0];
        quotient  <= {quotient[24:0], 1'b1};
      end else begin
        remainder <= {remainder[8:0], quotient[25]};
        quotient  <= {quotient[24:0], 1'b0};
      end
      count <= count - 1'b1;
      busy  <= count != 5'd1;
    end
  end

endmodule
