`timescale 1ns / 1ps

module prop_fir_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tdc_bit = 1'b0;
  logic       hold = 1'b0;
  logic [7:0] ptap;
  logic [7:0] history = 8'b0101_0101;
  int         errors = 0;
  int         seed = 7;

  prop_fir dut (.*);

  always #5 clk = ~clk;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #12 rst_n = 1'b1;
    if (ptap !== 8'b0101_0101) begin
      errors++;
      $display("FAIL reset value %b", ptap);
    end

    // first shift after the release
    @(posedge clk);
    history = {history[6:0], tdc_bit};
    #1;
    if (ptap !== history) begin
      errors++;
      $display("FAIL first shift %b, expected %b", ptap, history);
    end

    // the bit changes on the falling edge, as the quantizer's does
    repeat (500) begin
      @(negedge clk);
      tdc_bit = $random(seed);
      @(posedge clk);
      history = {history[6:0], tdc_bit};
      #1;
      if (ptap !== history) begin
        errors++;
        $display("FAIL at %t, taps %b, expected %b", $realtime, ptap, history);
      end
    end

    // hold loads the centre pattern
    @(negedge clk) hold = 1'b1;
    @(posedge clk);
    #1;
    if (ptap !== 8'b0101_0101) begin
      errors++;
      $display("FAIL hold gave %b", ptap);
    end

    if (errors != 0)
      $fatal(1, "prop_fir: %0d mismatches", errors);
    $display("PASS prop_fir");
    $finish;
  end

endmodule
