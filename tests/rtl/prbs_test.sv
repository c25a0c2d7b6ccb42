`timescale 1ns / 1ps

module prbs_test;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  logic dither;
  logic sequence_bits [0:32767 + 63];
  int   errors = 0;
  int   ones;
  int   same;

  prbs dut (.*);

  always #5 clk = ~clk;

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #12 rst_n = 1'b1;

    // disabled gives a steady zero
    repeat (100) begin
      @(posedge clk);
      #1 if (dither !== 1'b0) errors++;
    end

    // period 32767 with one more one than zeros
    enable = 1'b1;
    @(posedge clk);
    for (int i = 0; i < 32767 + 64; i++) begin
      @(posedge clk);
      #1 sequence_bits[i] = dither;
    end
    ones = 0;
    for (int i = 0; i < 32767; i++)
      ones += sequence_bits[i];
    if (ones != 16384) begin
      errors++;
      $display("FAIL %0d ones in a period", ones);
    end
    for (int i = 0; i < 64; i++)
      if (sequence_bits[i] !== sequence_bits[i + 32767]) errors++;
    for (int shift = 1; shift < 64; shift++) begin
      same = 1;
      for (int i = 0; i < 64; i++)
        if (sequence_bits[i] !== sequence_bits[i + shift]) same = 0;
      if (same) begin
        errors++;
        $display("FAIL repeats after %0d cycles", shift);
      end
    end

    if (errors != 0)
      $fatal(1, "prbs: %0d mismatches", errors);
    $display("PASS prbs");
    $finish;
  end

endmodule
