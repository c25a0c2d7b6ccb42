`timescale 1ns / 1ps

module chirp_test;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               run = 1'b0;
  logic               restart = 1'b0;
  logic [1:0]         mode = 2'd1;
  logic [15:0]        slope = 16'd1678;
  logic [15:0]        ramp = 16'd800;
  logic signed [15:0] base_feed = 16'sd1000;
  logic               tdc_bit = 1'b0;
  logic [15:0]        gain = 16'd1000;
  logic [25:0]        accumulator_value = 26'd30000000;
  logic [25:0]        offset;
  logic signed [15:0] feed;
  logic               flyback;
  logic [25:0]        flyback_preset;
  logic               wide;
  logic               blank;
  logic               learning;
  int                 errors = 0;
  int                 seed = 21;
  int                 cycles;
  int                 peak;
  int                 flybacks;
  int                 first_flyback;
  int                 second_flyback;
  int                 wide_cycles;
  int                 blank_cycles;
  int                 ones_percent = 50;
  logic signed [15:0] first_feed;

  chirp dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t, offset %0d, feed %0d", what, $realtime, offset, feed);
    end
  endtask

  // bits with the given share of ones, drawn at each falling edge
  always @(negedge clk)
    tdc_bit = ($urandom(seed) % 100) < ones_percent;

  always @(posedge clk) begin
    #1;
    cycles++;
    if (offset > peak)
      peak = offset;
    if (flyback) begin
      flybacks++;
      if (flybacks == 1)
        first_flyback = cycles;
      if (flybacks == 2)
        second_flyback = cycles;
    end
    wide_cycles += wide;
    blank_cycles += blank;
  end

  task automatic begin_mode(input logic [1:0] next_mode);
    @(negedge clk);
    mode = next_mode;
    run = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    cycles = 0;
    peak = 0;
    flybacks = 0;
    wide_cycles = 0;
    blank_cycles = 0;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(offset == 0 && feed == 0 && !flyback && !wide && !blank, "reset values");
    #10 rst_n = 1'b1;

    // idle and cw give no offset and no feed
    repeat (5) @(negedge clk);
    check(offset == 0 && feed == 0, "idle");
    begin_mode(2'd0);
    repeat (100) @(negedge clk);
    check(offset == 0 && feed == 0 && !learning, "cw");

    // triangle, up for 800 cycles and back down, with the base feed and then its negative
    begin_mode(2'd1);
    check(feed == 1000 && !learning, "triangle starts with the base feed");
    repeat (790) @(negedge clk);
    check(offset == 26'(790 * 1678), "rising offset");
    repeat (20) @(negedge clk);
    check(feed < 0, "feed falls with the ramp");
    repeat (780) @(negedge clk);
    check(offset == 26'(10 * 1678), "falling offset");
    check(peak == 800 * 1678, "triangle peak");
    check(flybacks == 0 && blank_cycles == 0, "no flyback in a triangle");

    // bits mostly ones raise the learned feed on the rising ramp, and lower it on the falling one
    repeat (10) @(negedge clk);
    first_feed = dut.segment_feed[3];
    ones_percent = 70;
    repeat (800) @(negedge clk);
    check(dut.segment_feed[3] > first_feed + 16'sd200, "more ones raise a rising segment's feed");
    first_feed = dut.segment_feed[3];
    repeat (800) @(negedge clk);
    check(dut.segment_feed[3] < first_feed - 16'sd200, "more ones lower a falling segment's feed");
    ones_percent = 50;

    // sawtooth, one learning ramp of 1600 cycles at half the slope, then ramps of 800
    accumulator_value = 26'd31000000;
    begin_mode(2'd2);
    check(learning && feed == 500, "learning ramp at half the feed");
    accumulator_value = 26'd35000000;
    repeat (1700) @(negedge clk);
    check(first_flyback == 1600 && !learning, "learning ramp length");
    check(peak >= 1599 * 839 && peak <= 1600 * 839, "learning ramp span at half the slope");
    repeat (900) @(negedge clk);
    check(second_flyback == 2400, "sawtooth ramp length");
    check(flybacks == 2, "two flybacks");
    check(flyback_preset >= 26'd30990000 && flyback_preset <= 26'd31010000, "preset from the ramp start, not the present value");
    check(wide_cycles == 200 && blank_cycles == 328, "wide and blank windows");
    peak = 0;
    repeat (800) @(negedge clk);
    check(peak >= 799 * 1678 && peak <= 800 * 1678, "full slope after learning");

    // a new ramp length is taken at the next ramp start
    @(posedge flyback);
    @(negedge clk) ramp = 16'd400;
    @(posedge flyback);
    cycles = 0;
    @(posedge flyback);
    check(cycles == 400, "shorter ramps after the next start");

    // stopping clears the offset
    @(negedge clk) run = 1'b0;
    @(negedge clk);
    check(offset == 0 && feed == 0 && !blank, "stopped");

    if (errors != 0)
      $fatal(1, "chirp: %0d mismatches", errors);
    $display("PASS chirp");
    $finish;
  end

endmodule
