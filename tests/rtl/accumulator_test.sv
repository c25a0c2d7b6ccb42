`timescale 1ns / 1ps

module accumulator_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tdc_bit = 1'b0;
  logic [15:0] gain = 16'd3840;
  logic signed [15:0] slope = '0;
  logic        load = 1'b0;
  logic [25:0] preset = '0;
  logic [25:0] value;
  int          errors = 0;

  accumulator dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t, value %0d", what, $realtime, value);
    end
  endtask

  task automatic step(input logic next_bit, input logic next_load);
    tdc_bit = next_bit;
    load = next_load;
    @(posedge clk);
    #1;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #12 rst_n = 1'b1;
    check(value == 0, "reset value");

    // preset
    preset = 26'd1000000;
    step(1'b1, 1'b1);
    check(value == 1000000, "preset wins over the bit");

    // up and down by the gain
    repeat (10) step(1'b1, 1'b0);
    check(value == 1000000 + 10 * 3840, "ten ones");
    repeat (4) step(1'b0, 1'b0);
    check(value == 1000000 + 6 * 3840, "four zeros");

    // other gain
    gain = 16'd61440;
    step(1'b1, 1'b0);
    check(value == 1000000 + 6 * 3840 + 61440, "wide gain");

    // top end
    preset = 26'h3ffffff - 26'd100;
    step(1'b1, 1'b1);
    repeat (3) step(1'b1, 1'b0);
    check(value == 26'h3ffffff, "saturates at the top");
    step(1'b0, 1'b0);
    check(value == 26'h3ffffff - 26'd61440, "leaves the top");

    // bottom end
    preset = 26'd50;
    step(1'b0, 1'b1);
    repeat (3) step(1'b0, 1'b0);
    check(value == 0, "saturates at the bottom");
    step(1'b1, 1'b0);
    check(value == 61440, "leaves the bottom");

    // fed-forward slope, both signs, added to the bit's step
    gain = 16'd1000;
    slope = 16'sd300;
    preset = 26'd5000000;
    step(1'b0, 1'b1);
    repeat (5) step(1'b1, 1'b0);
    check(value == 5000000 + 5 * 1300, "slope with ones");
    repeat (5) step(1'b0, 1'b0);
    check(value == 5000000 + 5 * 1300 - 5 * 700, "slope with zeros");
    slope = -16'sd2000;
    repeat (2) step(1'b1, 1'b0);
    check(value == 5000000 + 5 * 1300 - 5 * 700 - 2 * 1000, "negative slope");
    slope = 16'sd32767;
    gain = 16'd65535;
    preset = 26'h3ffffff - 26'd10;
    step(1'b1, 1'b1);
    step(1'b1, 1'b0);
    check(value == 26'h3ffffff, "slope saturates at the top");
    slope = -16'sd32768;
    preset = 26'd10;
    step(1'b0, 1'b1);
    step(1'b0, 1'b0);
    check(value == 0, "slope saturates at the bottom");
    slope = '0;

    // reset during operation
    rst_n = 1'b0;
    #1 check(value == 0, "asynchronous reset");

    if (errors != 0)
      $fatal(1, "accumulator: %0d mismatches", errors);
    $display("PASS accumulator");
    $finish;
  end

endmodule
