`timescale 1ns / 1ps

module lms_test;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load = 1'b0;
  logic [8:0] start_gain = 9'd106;
  logic       enable = 1'b0;
  logic       train = 1'b0;
  logic       tdc_bit = 1'b0;
  logic [6:0] cancel_code = '0;
  logic [8:0] gain;
  logic [8:0] trained;
  int         errors = 0;
  int         seed = 3;
  int         dither_seed = 5;
  real        matched;
  real        error_value;
  real        next_error = 0.0;
  real        draw;
  real        previous_draw = 0.0;
  real        level;
  real        bit_value = 1.0;
  real        previous_bit = 1.0;
  real        state0 = 0.0;
  real        state1 = 0.0;
  real        state2 = 0.0;
  int         code;

  // the tdc modulator's sampled state space as the loop model takes it. both steps of a cycle multiply
  // the state by the same lower triangle and add the bits' feedback: the last two bits up to the rising
  // edge, then the present bit up to the falling edge, with the charge in between
  localparam real PREVIOUS0 = -0.000702842;
  localparam real PREVIOUS1 = -0.00424663;
  localparam real PREVIOUS2 = -0.0183958;
  localparam real CURRENT0 = -0.0110112;
  localparam real CURRENT1 = -0.0637777;
  localparam real CURRENT2 = -0.272013;
  localparam real LATE0 = -0.0117140;
  localparam real LATE1 = -0.0680243;
  localparam real LATE2 = -0.290409;
  localparam real CHARGE = 0.0234281;
  localparam real CLAMP0 = 0.280981;
  localparam real CLAMP1 = 1.24747;
  localparam real CLAMP2 = 2.18085;
  localparam real DITHER = 0.1;
  // one oscillator period is 357 ps against a full scale of 76 ps, and 152 is the matched gain, both at tt
  localparam real PERIOD_SCALE = 4.68;

  lms dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t, gain %0d", what, $realtime, gain);
    end
  endtask

  task automatic propagate(input real add0, input real add1, input real add2);
    state2 = 0.125 * state0 + 0.5 * state1 + state2 + add2;
    state1 = 0.5 * state0 + state1 + add1;
    state0 = state0 + add0;
  endtask

  function automatic real limit(input real value, input real bound);
    return value > bound ? bound : value < -bound ? -bound : value;
  endfunction

  // the divider's error is the difference of a uniform draw, as the phase error of a mash 1-1 is.
  // each falling edge decides the bit on the code presented through the cycle, then registers the
  // code for the next cycle from the error known one cycle ahead, as cancel does. the lms takes both
  // on the next rising edge
  task automatic run(input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      error_value = next_error;
      level = PERIOD_SCALE * (error_value + 4.0 * $signed(cancel_code) / matched);
      propagate(PREVIOUS0 * previous_bit + CURRENT0 * bit_value, PREVIOUS1 * previous_bit + CURRENT1 * bit_value,
                PREVIOUS2 * previous_bit + CURRENT2 * bit_value);
      state0 += CHARGE * level;
      propagate(LATE0 * bit_value, LATE1 * bit_value, LATE2 * bit_value);
      state0 = limit(state0, CLAMP0);
      state1 = limit(state1, CLAMP1);
      state2 = limit(state2, CLAMP2);
      previous_bit = bit_value;
      bit_value = state2 + ($urandom(dither_seed) >> 31 ? DITHER : -DITHER) >= 0 ? 1.0 : -1.0;
      tdc_bit = bit_value > 0;
      draw = ($urandom(seed) >> 16) / 65536.0 - 0.5;
      next_error = draw - previous_draw;
      previous_draw = draw;
      code = $rtoi(next_error * gain / 4.0 + (next_error >= 0 ? 0.5 : -0.5));
      cancel_code = 7'(-code);
    end
  endtask

  task automatic train_from(input int start, input int cycles, input string what);
    @(negedge clk) begin
      start_gain = 9'(start);
      load = 1'b1;
    end
    @(negedge clk) load = 1'b0;
    check(gain == start, "start gain loaded");
    run(cycles);
    check(gain >= 0.95 * matched && gain <= 1.05 * matched, what);
    $display("%s: from %0d to %0d against %.1f", what, start, gain, matched);
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    matched = 152.0;
    #1 rst_n = 1'b0;
    #1 check(gain == 0, "reset gain");
    #10 rst_n = 1'b1;

    // load, then hold while disabled
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    check(gain == 106, "start gain loaded");
    run(100);
    check(gain == 106, "held while disabled");

    // trains up from 30% below and down from 30% above to within 5%. this plant lacks the loop's noise,
    // and the gain settles 2 to 4% low in it, partly because the code's rounding reaches the detector and
    // is also in the regressor, so the gain is judged after 30000 cycles, once the smallest step has taken over
    enable = 1'b1;
    train = 1'b1;
    train_from(106, 30000, "trained up");
    train_from(198, 30000, "trained down");

    // tracking moves 1/64 of a code a cycle, at most 12.5 codes in 800 cycles, towards the new gain
    train = 1'b0;
    matched = 120.0;
    trained = gain;
    run(800);
    check(gain < trained && trained - gain <= 13, "tracking is slow");
    trained = gain;
    run(8000);
    check(gain < trained, "tracking follows");

    if (errors != 0)
      $fatal(1, "lms: %0d mismatches", errors);
    $display("PASS lms");
    $finish;
  end

endmodule
