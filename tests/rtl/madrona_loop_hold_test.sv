`timescale 1ns / 1ps

module madrona_loop_hold_test;

  logic               clk_ref = 1'b0;
  logic               clk_div = 1'b0;
  logic               rst_n;
  logic               tdc_bit = 1'b0;
  logic [4:0]         word_integer = 5'd27;
  logic [15:0]        word_fraction = 16'd52429;
  logic [15:0]        gain = 16'd3840;
  logic [25:0]        preset = 26'd33554432;
  logic [8:0]         cancel_gain = 9'd256;
  logic               dither_enable = 1'b1;
  logic [3:0]         band_select = 4'd9;
  logic [2:0]         step_select = 3'd5;
  logic               load = 1'b0;
  logic signed [15:0] slope = '0;
  logic [7:0]         tap_mask = '0;
  logic [7:0]         tap_value = '0;
  logic               tdc_clear = 1'b0;
  logic [25:0]        accumulator_value;
  logic [7:0]         ptap;
  logic [9:0]         dac_code;
  logic [3:0]         mod;
  logic [6:0]         cancel_code;
  logic               dither;
  logic               tdc_rst;
  logic               loop_hold;
  logic [3:0]         band;
  logic [2:0]         pstep;
  logic signed [17:0] phase_error;

  localparam int RUN_LIMIT = 24;

  int     errors = 0;
  realtime last_fall = -1.0;
  realtime reset_rise = -1.0;
  realtime reset_fall = -1.0;
  realtime hold_fall = -1.0;
  realtime overload_rise = -1.0;
  int     reset_changes = 0;

  madrona_loop dut (.*);

  always #5 clk_ref = ~clk_ref;

  // the divider edge 0.7 ns after the reference edge, as in lock
  always @(posedge clk_ref) begin
    clk_div <= #0.7 1'b1;
    clk_div <= #5.7 1'b0;
  end

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t", what, $realtime);
    end
  endtask

  always @(negedge clk_ref)
    last_fall = $realtime;

  // every change of the reset, once the chip's reset has been released, falls on a falling reference edge
  always @(tdc_rst) begin
    if (rst_n === 1'b1 && $realtime > 0) begin
      reset_changes++;
      check(clk_ref == 1'b0 && $realtime == last_fall, "tdc reset changes on the falling edge");
      if (tdc_rst)
        reset_rise = $realtime;
      else
        reset_fall = $realtime;
    end
  end

  always @(negedge loop_hold)
    hold_fall = $realtime;

  always @(posedge dut.overload_reset)
    overload_rise = $realtime;

  int      cycles;
  int      ones;
  int      resets;
  realtime previous_rise;

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // the reset is an event, as at power-up
    #1 rst_n = 1'b0;
    #2 check(tdc_rst == 1'b1 && loop_hold == 1'b1, "tdc reset during the chip's reset");
    #30 rst_n = 1'b1;

    // start-up hold: the loop hold falls on a rising edge and the tdc reset half a cycle later
    wait (loop_hold == 1'b0);
    check(tdc_rst == 1'b1, "tdc still reset when the loop hold falls");
    @(negedge clk_ref);
    #1 check(tdc_rst == 1'b0, "tdc released on the next falling edge");
    check(reset_fall - hold_fall == 5.0, "start-up release half a cycle after the loop hold");

    // the bit decided at the release is not taken: the taps and the accumulator stay held one more cycle
    tdc_bit = 1'b1;
    @(posedge clk_ref);
    #1 check(ptap == 8'b0101_0101 && accumulator_value == preset, "release bit not taken");
    @(posedge clk_ref);
    #1 check(ptap == 8'b1010_1011 && accumulator_value == preset + gain, "next bit taken");

    // a run of ones: each overload reset is one cycle of tdc reset, raised and released on falling edges,
    // and the count starts again with the first bit decided after the release
    resets = 0;
    previous_rise = -1.0;
    for (ones = 3; resets < 4; ones++) begin
      @(posedge clk_ref);
      #1;
      if (dut.overload_reset) begin
        resets++;
        check(overload_rise == $realtime - 1.0, "overload reset on the rising edge");
        check(tdc_rst == 1'b0, "tdc not yet reset on the rising edge of the overload");
        // the first run counts from the second bit after the start-up release, the others from the
        // third bit after each overload reset
        check(resets == 1 ? ones == RUN_LIMIT + 1 : ($realtime - previous_rise) == 10.0 * (RUN_LIMIT + 2),
              "overload after 24 equal bits the tdc decided");
        previous_rise = $realtime;
        @(negedge clk_ref);
        #1 check(tdc_rst == 1'b1 && reset_rise == overload_rise + 5.0, "overload reset raises the tdc reset half a cycle later");
        @(posedge clk_ref);
        #1 check(dut.overload_reset == 1'b0 && tdc_rst == 1'b1, "overload pulse one cycle, tdc still reset");
        @(negedge clk_ref);
        #1 check(tdc_rst == 1'b0 && reset_fall - reset_rise == 10.0, "tdc reset one cycle long");
      end
    end

    // a clear from the sequencer, two cycles long, moves to the falling edges
    @(posedge clk_ref);
    #1 tdc_clear = 1'b1;
    tdc_bit = 1'b0;
    check(tdc_rst == 1'b0, "clear reaches the tdc only on the falling edge");
    @(negedge clk_ref);
    #1 check(tdc_rst == 1'b1, "tdc reset by the clear");
    repeat (2) @(posedge clk_ref);
    #1 tdc_clear = 1'b0;
    check(tdc_rst == 1'b1, "clear ends on the rising edge, tdc still reset");
    @(negedge clk_ref);
    #1 check(tdc_rst == 1'b0 && reset_fall - reset_rise == 20.0, "tdc reset as long as the clear");

    // no overload for a run of zeros that starts while the tdc is cleared, until 24 decided bits
    // from the second bit after the release
    cycles = 0;
    while (!dut.overload_reset && cycles < 40) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    check(cycles == RUN_LIMIT + 1, "overload count restarts after the clear");

    check(reset_changes == 11, "one release, four overload resets and one clear");

    if (errors != 0)
      $fatal(1, "madrona_loop_hold: %0d mismatches", errors);
    $display("PASS madrona_loop_hold");
    $finish;
  end

endmodule
