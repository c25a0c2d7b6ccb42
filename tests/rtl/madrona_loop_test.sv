`timescale 1ns / 1ps

module madrona_loop_test;

  logic               clk_ref = 1'b0;
  logic               clk_div = 1'b0;
  logic               rst_n;
  logic               tdc_bit = 1'b0;
  logic [4:0]         word_integer = 5'd27;
  logic [15:0]        word_fraction = 16'd52429;
  logic [15:0]        gain = 16'd3840;
  logic [25:0]        preset = 26'd33554432 + 26'd1234567;
  logic [8:0]         cancel_gain = 9'd256;
  logic               dither_enable = 1'b1;
  logic [3:0]         band_select = 4'd9;
  logic [2:0]         step_select = 3'd5;
  logic               load = 1'b0;
  logic signed [15:0] slope = '0;
  logic [7:0]         tap_mask = '0;
  logic [7:0]         tap_value = '0;
  logic               tdc_clear = 1'b0;
  logic               slip_up = 1'b0;
  logic               slip_down = 1'b0;
  logic [25:0]        accumulator_value;
  logic [7:0]         ptap;
  logic [9:0]         dac_code;
  logic [3:0]         mod;
  logic [6:0]         cancel_code;
  logic               dither;
  logic               tdc_rst;
  logic               overload_reset;
  logic               loop_hold;
  logic [3:0]         band;
  logic [2:0]         pstep;
  logic signed [17:0] phase_error;

  real                div_offset = 0.7;
  int                 errors = 0;
  int                 seed = 11;

  madrona_loop dut (.*);

  // the divider edge sits near the reference's rising edge, as in lock
  always #5 clk_ref = ~clk_ref;

  always @(posedge clk_ref) begin
    clk_div <= #(div_offset < 0 ? div_offset + 10 : div_offset) 1'b1;
    clk_div <= #(div_offset < 0 ? div_offset + 15 : div_offset + 5) 1'b0;
  end

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t", what, $realtime);
    end
  endtask

  // any x or z bit makes the reduction x
  function automatic logic unknown_output();
    return (^{ptap, dac_code, mod, cancel_code, dither, tdc_rst, overload_reset, loop_hold, band, pstep,
             phase_error}) === 1'bx;
  endfunction

  function automatic int expected_code(input int value);
    int rounded;
    rounded = -int'($floor(64.0 * value / 65536.0 + 0.5));
    if (rounded > 63) rounded = 63;
    return rounded;
  endfunction

  // no unknown output at any time after the reset has been applied
  initial begin
    #3;
    forever begin
      #0.25 check(!unknown_output(), "no unknown output");
    end
  end

  // expected tdc reset, the start-up hold or a run of equal bits counted afresh after each overload reset
  localparam int RUN_LIMIT = 24;
  int    run_length = 0;
  int    overload_resets = 0;
  logic  counted_bit = 1'b0;
  logic  expected_overload = 1'b0;

  always @(posedge clk_ref) begin
    if (loop_hold !== 1'b0 || tdc_clear) begin
      run_length = 0;
      expected_overload = 1'b0;
    end else begin
      run_length = tdc_bit == counted_bit ? run_length + 1 : 1;
      expected_overload = run_length == RUN_LIMIT;
      if (expected_overload) begin
        run_length = 0;
        overload_resets++;
      end
    end
    counted_bit = tdc_bit;
    #1 if (rst_n === 1'b1)
      check(tdc_rst == (loop_hold | tdc_clear | expected_overload), "tdc reset from the hold and the overload");
  end

  int    held_cycles;
  int    ones;
  logic  [25:0] accumulated_before;
  int    mod_sum = 0;
  int    dac_before = 0;
  int    dac_after = 0;
  logic  [7:0] history;
  logic signed [17:0] sampled_error;
  logic signed [6:0]  held_code;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // the reset is an event, as at power-up
    #1 rst_n = 1'b0;

    // during reset
    #2;
    check(tdc_rst == 1'b1 && loop_hold == 1'b1, "tdc reset and hold during reset");
    check(dac_code == preset[25:16], "preset code during reset");
    check(mod == 4'd11, "integer modulus during reset");
    check(cancel_code == 0 && ptap == 8'b0101_0101 && dither == 0, "reset values");
    check(band == 4'd9 && pstep == 3'd5, "band and step pass through");
    #30 rst_n = 1'b1;

    // the hold ends on the sixth rising edge after the release, two for the synchronizer and four
    // counted, and the oscillator model of the loop bench relies on that length
    held_cycles = 0;
    while (loop_hold) begin
      check(tdc_rst == 1'b1, "tdc reset while held");
      check(dac_code == preset[25:16], "preset code while held");
      @(posedge clk_ref);
      #1 held_cycles++;
    end
    check(held_cycles == 6 && $realtime == 86.0, "hold length");

    // proportional taps follow the bit
    history = ptap;
    repeat (200) begin
      @(negedge clk_ref);
      tdc_bit = $random(seed);
      @(posedge clk_ref);
      history = {history[6:0], tdc_bit};
      #1 check(ptap == history, "taps follow the bit");
    end

    // mean modulus over 100 divider cycles
    repeat (100) begin
      @(posedge clk_div);
      #1 mod_sum += mod;
      check(mod >= 10 && mod <= 13, "modulus range for 27.8");
    end
    check(mod_sum >= 1179 && mod_sum <= 1181, "mean modulus over 100 cycles");

    // a run of ones raises the tune code by about 15/256 of a code a cycle
    @(negedge clk_ref) tdc_bit = 1'b0;
    repeat (16) begin
      @(posedge clk_ref);
      #1 dac_before += dac_code;
    end
    // and an overload reset every 24 of them leaves the taps, the accumulator and the dac code alone
    @(negedge clk_ref) tdc_bit = 1'b1;
    for (ones = 1; ones <= 400; ones++) begin
      accumulated_before = dut.accumulated;
      @(posedge clk_ref);
      #1 check(tdc_rst == (ones % RUN_LIMIT == 0) && loop_hold == 1'b0, "overload reset every 24 ones");
      check(ones < 8 || ptap == 8'hff, "taps not held by an overload reset");
      check(dut.accumulated == accumulated_before + gain, "accumulator not loaded by an overload reset");
      check(dac_code == dut.tuned_code, "tune code through an overload reset");
    end
    repeat (16) begin
      @(posedge clk_ref);
      #1 dac_after += dac_code;
    end
    check(dac_after - dac_before >= 16 * 20 && dac_after - dac_before <= 16 * 27, "tune code rises for ones");

    // the cancellation code is -round(64 e) of the error that the falling edge saw, held through the window
    for (int pass = 0; pass < 2; pass++) begin
      repeat (300) begin
        @(negedge clk_ref);
        sampled_error = phase_error;
        #0.3 held_code = cancel_code;
        check(held_code == expected_code(sampled_error), "code from the sampled error");
        @(posedge clk_ref);
        #2 check(cancel_code == held_code, "code steady through the window");
      end
      // now the divider edge leads the reference edge
      div_offset = -0.9;
    end

    check(overload_resets >= 400 / RUN_LIMIT, "overload resets seen");

    // forced taps, accumulator load, slope and tdc clear
    @(negedge clk_ref);
    tap_mask = 8'b0000_0011;
    tap_value = 8'b1111_1101;
    tdc_bit = 1'b0;
    repeat (10) @(posedge clk_ref);
    #1 check(ptap == 8'b0000_0001, "two taps forced, six follow the bit");
    @(negedge clk_ref);
    tap_mask = '0;
    preset = 26'd20000000;
    load = 1'b1;
    @(posedge clk_ref);
    #1 check(accumulator_value == 26'd20000000 && dut.accumulated == accumulator_value, "accumulator loaded");
    @(negedge clk_ref);
    load = 1'b0;
    slope = 16'sd500;
    tdc_bit = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1 check(accumulator_value == 26'd20000000 + 4 * (3840 + 500), "slope added to the bit's step");
    @(negedge clk_ref);
    slope = '0;
    tdc_clear = 1'b1;
    @(posedge clk_ref);
    #1 check(tdc_rst == 1'b1 && loop_hold == 1'b0, "tdc cleared on request");
    @(negedge clk_ref);
    tdc_clear = 1'b0;
    @(posedge clk_ref);
    #1 check(tdc_rst == 1'b0, "tdc released");

    if (errors != 0)
      $fatal(1, "madrona_loop: %0d mismatches", errors);
    $display("PASS madrona_loop");
    $finish;
  end

endmodule
