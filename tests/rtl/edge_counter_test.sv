`timescale 1ns / 1ps

module edge_counter_test;

  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  logic       rst_n;
  logic [9:0] count;
  logic [9:0] first;
  logic [9:0] last;
  real        half_period = 5.0;
  int         errors = 0;
  int         expected;

  edge_counter dut (.*);

  always #5 clk_ref = ~clk_ref;

  // the divider runs unrelated to the reference
  initial begin
    #0.37;
    forever #(half_period) clk_div = ~clk_div;
  end

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t, count %0d", what, $realtime, count);
    end
  endtask

  // count of divider edges over 280 reference cycles, within one edge
  task automatic window(input real divider_period);
    half_period = divider_period / 2;
    repeat (20) @(posedge clk_ref);
    #1 first = count;
    repeat (280) @(posedge clk_ref);
    #1 last = count;
    expected = int'(2800.0 / divider_period);
    check(int'(10'(last - first)) >= expected - 1 && int'(10'(last - first)) <= expected + 1, "count in 280 cycles");
  endtask

  // every value seen on the reference clock moves by two at most, as the divider runs at most 10% faster
  logic [9:0] previous;
  always @(posedge clk_ref) begin
    #0.5;
    if (rst_n && 10'(count - previous) > 10'd2)
      check(1'b0, "count steps by two at most");
    previous = count;
  end

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #0.5 rst_n = 1'b0;
    #1 check(count == 0, "reset count");
    #20 rst_n = 1'b1;
    window(10.0);
    window(10.37);
    window(9.71);
    window(10.9);
    // wraps through 1023
    repeat (3) window(9.6);
    if (errors != 0)
      $fatal(1, "edge_counter: %0d mismatches", errors);
    $display("PASS edge_counter");
    $finish;
  end

endmodule
