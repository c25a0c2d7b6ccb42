`timescale 1ns / 1ps

module lms_test;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load = 1'b0;
  logic [8:0] start_gain = 9'd200;
  logic       enable = 1'b0;
  logic       train = 1'b0;
  logic       tdc_bit = 1'b0;
  logic [6:0] cancel_code = '0;
  logic [8:0] gain;
  logic [8:0] trained;
  int         errors = 0;
  int         seed = 3;
  real        true_gain;
  real        residual;
  real        state;
  int         error_value;
  int         draw;
  int         previous_draw = 0;
  logic       next_bit;

  lms dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t, gain %0d", what, $realtime, gain);
    end
  endtask

  // the divider's error is the difference of a random sequence, as a first-order shaped modulator's
  // is. the bit follows the residual's leaky sum up to the window before, with a random offset, as
  // the tdc's third-order modulator passes the residual's low frequencies a cycle late, and reaches
  // the logic on the next rising edge
  task automatic run(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      tdc_bit = next_bit;
      draw = int'($urandom(seed) % 5) - 2;
      error_value = draw - previous_draw;
      previous_draw = draw;
      cancel_code = 7'(-error_value * 12);
      residual = error_value * (true_gain - gain) / 256.0;
      next_bit = state + (int'($urandom(seed) % 100) - 50) / 50.0 >= 0;
      state = 0.9 * state + residual;
    end
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(gain == 0, "reset gain");
    #10 rst_n = 1'b1;
    state = 0;
    next_bit = 1'b0;

    // load, then hold while disabled
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    check(gain == 200, "start gain loaded");
    true_gain = 150;
    run(100);
    check(gain == 200, "held while disabled");

    // trains down to the pump's gain, then up
    enable = 1'b1;
    train = 1'b1;
    run(6000);
    check(gain >= 128 && gain <= 172, "trained down to 150");
    true_gain = 240;
    run(8000);
    check(gain >= 218 && gain <= 262, "trained up to 240");

    // tracking moves 8 times slower, at most 12.5 codes in 800 cycles
    train = 1'b0;
    true_gain = 200;
    trained = gain;
    run(800);
    check(gain < trained && trained - gain <= 13, "tracking is slow");
    run(60000);
    check(gain >= 188 && gain <= 212, "tracking reaches 200");

    if (errors != 0)
      $fatal(1, "lms: %0d mismatches", errors);
    $display("PASS lms");
    $finish;
  end

endmodule
