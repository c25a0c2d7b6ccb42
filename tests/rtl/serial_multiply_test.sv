`timescale 1ns / 1ps

module serial_multiply_test;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               start = 1'b0;
  logic signed [25:0] multiplicand;
  logic [15:0]        multiplier;
  logic               busy;
  logic signed [41:0] product;
  int                 errors = 0;
  int                 seed = 5;
  int                 cycles;

  serial_multiply dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t: %0d times %0d gave %0d", what, $realtime, multiplicand, multiplier, product);
    end
  endtask

  task automatic multiply(input logic signed [25:0] a, input logic [15:0] b);
    @(negedge clk);
    multiplicand = a;
    multiplier = b;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    multiplicand = 'x;
    multiplier = 'x;
    cycles = 1;
    while (busy) begin
      @(negedge clk);
      cycles++;
    end
    check(product == 42'(a) * $signed({26'b0, b}), "product");
    check(cycles == 17, "sixteen cycles");
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(!busy && product == 0, "reset values");
    #10 rst_n = 1'b1;
    multiply(26'sd1, 16'd1);
    multiply(-26'sd1, 16'd65535);
    multiply(26'sd33554431, 16'd65535);
    multiply(-26'sd33554432, 16'd65535);
    multiply(26'sd6554, 16'd41000);
    multiply(-26'sd6554, 16'd41000);
    multiply(26'sd0, 16'd1234);
    multiply(26'sd777, 16'd0);
    repeat (200)
      multiply(26'($random(seed)), 16'($random(seed)));
    if (errors != 0)
      $fatal(1, "serial_multiply: %0d mismatches", errors);
    $display("PASS serial_multiply");
    $finish;
  end

endmodule
