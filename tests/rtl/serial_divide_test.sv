`timescale 1ns / 1ps

module serial_divide_test;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic [25:0] numerator;
  logic [9:0]  denominator;
  logic        busy;
  logic [25:0] quotient;
  int          errors = 0;
  int          seed = 9;
  int          cycles;

  serial_divide dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t: %0d over %0d gave %0d", what, $realtime, numerator, denominator, quotient);
    end
  endtask

  task automatic divide(input logic [25:0] n, input logic [9:0] d);
    @(negedge clk);
    numerator = n;
    denominator = d;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (busy) begin
      @(negedge clk);
      cycles++;
    end
    if (d == 0)
      check(quotient == '1, "division by zero gives all ones");
    else
      check(quotient == n / d, "quotient");
    check(cycles == 27, "26 cycles");
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(!busy && quotient == 0, "reset values");
    #10 rst_n = 1'b1;
    divide(26'd26817331, 10'd25);
    divide(26'd26817331, 10'd1);
    divide(26'd26817331, 10'd1023);
    divide(26'h3ffffff, 10'd1023);
    divide(26'h3ffffff, 10'd512);
    divide(26'd100, 10'd101);
    divide(26'd5000, 10'd0);
    repeat (200)
      divide(26'($random(seed)), 10'($random(seed)));
    if (errors != 0)
      $fatal(1, "serial_divide: %0d mismatches", errors);
    $display("PASS serial_divide");
    $finish;
  end

endmodule
