`timescale 1ns / 1ps

module mash11_test;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [4:0]         word_integer = '0;
  logic [15:0]        word_fraction = '0;
  logic               longer = 1'b0;
  logic               shorter = 1'b0;
  logic               started;
  logic [3:0]         mod;
  logic signed [17:0] phase_error;
  logic               plain_started;
  logic [3:0]         plain_mod;
  logic signed [17:0] plain_error;
  int                 errors = 0;
  int                 seed = 5;

  mash11 dut (.*);

  // the same word with no slip
  mash11 plain (
    .clk           (clk),
    .rst_n         (rst_n),
    .word_integer  (word_integer),
    .word_fraction (word_fraction),
    .longer        (1'b0),
    .shorter       (1'b0),
    .started       (plain_started),
    .mod           (plain_mod),
    .phase_error   (plain_error)
  );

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
  // period (second order), and the mean equal to N. with slipping set, a slip up or down every
  // 7 to 70 cycles moves only the modulus of its own cycle by one in its direction, and the slips
  // are left out of M in these checks
  task automatic run(input int integer_part, input int fraction, input int lowest, input int highest,
                     input logic slipping = 1'b0);
    longint excess;
    longint excess_sum;
    longint total;
    int     slip;
    int     ups;
    int     downs;
    int     gap;
    word_integer = integer_part;
    word_fraction = fraction;
    rst_n = 1'b0;
    #2;
    check(started == 1'b0 && phase_error == 0, "reset state");
    rst_n = 1'b1;
    excess = 0;
    excess_sum = 0;
    total = 0;
    slip = 0;
    ups = 0;
    downs = 0;
    gap = 7;
    for (int cycle = 1; cycle <= 65536; cycle++) begin
      @(posedge clk);
      #1;
      // this cycle's slip, as the synchronizer's pulse
      gap--;
      slip = 0;
      if (slipping && gap == 0) begin
        slip = $random(seed) & 1 ? 1 : -1;
        gap = 7 + ($random(seed) & 63);
      end
      longer = slip == 1;
      shorter = slip == -1;
      // the modulus that the divider takes at the next edge
      @(negedge clk);
      total += longint'(mod) + 16 - slip;
      excess += (longint'(mod) + 16 - slip - integer_part) * 65536 - fraction;
      check(mod == plain_mod + slip, "a slip moves only its own cycle's modulus");
      check(phase_error == plain_error, "a slip leaves the phase error alone");
      ups += slip == 1;
      downs += slip == -1;
      check(started == 1'b1, "started");
      check(mod + 16 >= lowest && mod + 16 <= highest, "modulus range");
      check(excess == phase_error, "phase error is the sum of M - N");
      check(phase_error <= 65536 && phase_error >= -65536, "phase error within one period");
      excess_sum += excess;
      check(excess_sum > -65536 && excess_sum <= 0, "second-order shaping");
    end
    check(total * 65536 == 65536 * (longint'(integer_part) * 65536 + fraction), "mean modulus equals N");
    check(!slipping || (ups > 400 && downs > 400), "slips applied in both directions");
    longer = 1'b0;
    shorter = 1'b0;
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
    run(27, 52429, 25, 30, 1'b1);
    run(28, 1, 26, 31, 1'b1);

    if (errors != 0)
      $fatal(1, "mash11: %0d mismatches", errors);
    $display("PASS mash11");
    $finish;
  end

endmodule
