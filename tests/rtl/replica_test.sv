`timescale 1ns / 1ps

module replica_test;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        enable = 1'b0;
  logic [20:0] target = 21'd1802240;
  logic        faster = 1'b0;
  logic        slower = 1'b0;
  logic [5:0]  alpha;
  logic [20:0] word;
  int          errors = 0;
  real         first;
  real         second;
  real         worst;

  replica dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t, word %0d", what, $realtime, word);
    end
  endtask

  // the same two poles in real numbers, followed cycle by cycle
  task automatic follow(input int cycles);
    real a;
    a = alpha / 64.0;
    repeat (cycles) begin
      @(posedge clk);
      second = second + (first - second) * 31.0 / 32.0;
      first = first + a * (target - first);
      #1;
      if ($abs(word - second) > worst)
        worst = $abs(word - second);
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(word == 0 && alpha == 22, "reset values");
    #10 rst_n = 1'b1;

    // passes the word straight through while disabled
    @(negedge clk);
    @(negedge clk);
    check(word == target, "bypass while disabled");
    target = 21'd1769472;
    @(negedge clk);
    check(word == target, "bypass follows at once");

    // a step down of 100 MHz follows the two poles
    enable = 1'b1;
    first = target;
    second = target;
    worst = 0;
    @(negedge clk);
    target = target - 21'd65536;
    follow(1);
    check(word > target + 21'd30000, "lags after the step");
    follow(60);
    check(worst < 40, "follows the poles within 40 LSB");
    check(word == target, "meets the held word exactly");

    // a ramp of 6.55 LSB a cycle lags by a steady amount
    repeat (200) begin
      @(negedge clk);
      target = target + 21'd7;
    end
    // 1.91 cycles of the first pole, one of the second's register and one of the word's change
    check(target - word >= 21'd26 && target - word <= 21'd31, "steady lag on a ramp");

    // coefficient steps and its limits
    repeat (50) begin
      @(negedge clk) faster = 1'b1;
    end
    @(negedge clk) faster = 1'b0;
    check(alpha == 63, "coefficient stops at 63");
    repeat (70) begin
      @(negedge clk) slower = 1'b1;
    end
    @(negedge clk) slower = 1'b0;
    check(alpha == 1, "coefficient stops at 1");

    if (errors != 0)
      $fatal(1, "replica: %0d mismatches", errors);
    $display("PASS replica");
    $finish;
  end

endmodule
