`timescale 1ns / 1ps

module overload_test;

  logic clk = 1'b0;
  logic rst_n;
  logic hold = 1'b1;
  logic tdc_bit = 1'b0;
  logic reset;
  logic short_reset;
  logic counted = 1'b0;
  logic expected = 1'b0;
  logic expected_short = 1'b0;
  int   run = 0;
  int   short_run = 0;
  int   pulses = 0;
  int   errors = 0;
  int   seed = 5;

  overload dut (.*);

  // a small limit at a power of two, where the run fills the counter
  overload #(.RUN_LIMIT(4)) short_dut (.clk, .rst_n, .hold, .tdc_bit, .reset(short_reset));

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t, reset %b, short reset %b", what, $realtime, reset, short_reset);
    end
  endtask

  // the bit and the hold change on the falling edge, and a reference run counter checks both limits
  task automatic step(input logic next_bit, input logic next_hold);
    int length;
    int short_length;
    @(negedge clk);
    tdc_bit = next_bit;
    hold = next_hold;
    @(posedge clk);
    length = tdc_bit == counted ? run + 1 : 1;
    short_length = tdc_bit == counted ? short_run + 1 : 1;
    expected = !hold && length == 24;
    expected_short = !hold && short_length == 4;
    run = hold || expected ? 0 : length;
    short_run = hold || expected_short ? 0 : short_length;
    counted = tdc_bit;
    pulses += expected;
    #1;
    check(reset == expected, "reset after 24 equal bits");
    check(short_reset == expected_short, "reset after 4 equal bits");
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // the reset is an event, as at power-up
    #1 rst_n = 1'b0;
    #2 check(reset == 1'b0 && short_reset == 1'b0, "reset value");
    #9 rst_n = 1'b1;

    // no reset while held
    repeat (40) step(1'b1, 1'b1);
    check(reset == 1'b0, "held through a long run");

    // a reset every 24 equal bits, one cycle long, for both values
    for (int n = 1; n <= 72; n++) begin
      step(1'b1, 1'b0);
      check(reset == (n % 24 == 0), "a reset every 24 ones");
    end
    for (int n = 1; n <= 72; n++) begin
      step(1'b0, 1'b0);
      check(reset == (n % 24 == 0), "a reset every 24 zeros");
    end

    // runs one short of the limit
    repeat (5) begin
      repeat (23) step(1'b1, 1'b0);
      step(1'b0, 1'b0);
      check(reset == 1'b0, "no reset for 23 ones");
    end

    // a hold restarts the count
    repeat (20) step(1'b0, 1'b0);
    step(1'b0, 1'b1);
    repeat (20) begin
      step(1'b0, 1'b0);
      check(reset == 1'b0, "count restarts after a hold");
    end

    // long random runs with an occasional hold
    repeat (5000)
      step((($random(seed) & 15) == 0) ? ~tdc_bit : tdc_bit, ($random(seed) & 255) == 0);
    check(pulses >= 40, "random runs reach the limit");

    // an asynchronous reset clears a pulse at once
    repeat (24) step(1'b1, 1'b0);
    while (reset !== 1'b1)
      step(1'b1, 1'b0);
    #1 rst_n = 1'b0;
    #1 check(reset == 1'b0 && short_reset == 1'b0, "cleared by the reset");

    if (errors != 0)
      $fatal(1, "overload: %0d mismatches", errors);
    $display("PASS overload");
    $finish;
  end

endmodule
