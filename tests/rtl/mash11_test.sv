`timescale 1ns / 1ps

module mash11_test;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [4:0]         word_integer = '0;
  logic [15:0]        word_fraction = '0;
  logic               started;
  logic [3:0]         mod;
  logic signed [17:0] phase_error;
  int                 errors = 0;

  mash11 dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t, mod %0d, phase error %0d", what, $realtime, mod, phase_error);
    end
  endtask

  // 65536 cycles from reset: every modulus in range, the running sum of M - N equal to the
  // phase error at each cycle, the phase error within one period, its own sum within one
  // period (second order), and the mean equal to N
  task automatic run(input int integer_part, input int fraction, input int lowest, input int highest);
    longint excess;
    longint excess_sum;
    longint total;
    word_integer = integer_part;
    word_fraction = fraction;
    rst_n = 1'b0;
    #2;
    check(started == 1'b0 && phase_error == 0, "reset state");
    rst_n = 1'b1;
    excess = 0;
    excess_sum = 0;
    total = 0;
    for (int cycle = 1; cycle <= 65536; cycle++) begin
      @(posedge clk);
      #1;
      total += mod + 16;
      excess += (longint'(mod) + 16 - integer_part) * 65536 - fraction;
      check(started == 1'b1, "started");
      check(mod + 16 >= lowest && mod + 16 <= highest, "modulus range");
      check(excess == phase_error, "phase error is the sum of M - N");
      check(phase_error <= 65536 && phase_error >= -65536, "phase error within one period");
      excess_sum += excess;
      check(excess_sum > -65536 && excess_sum <= 0, "second-order shaping");
    end
    check(total * 65536 == 65536 * (longint'(integer_part) * 65536 + fraction), "mean modulus equals N");
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    @(negedge clk);
    run(27, 52429, 26, 29);
    run(28, 45875, 27, 30);
    run(27, 19661, 26, 29);
    run(28, 0, 28, 28);
    run(27, 1, 26, 29);
    run(28, 65535, 27, 30);

    if (errors != 0)
      $fatal(1, "mash11: %0d mismatches", errors);
    $display("PASS mash11");
    $finish;
  end

endmodule
