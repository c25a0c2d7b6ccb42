`timescale 1ns / 1ps

module lock_detect_test;

  logic clk = 1'b0;
  logic rst_n;
  logic clear = 1'b0;
  logic tdc_bit = 1'b0;
  logic overload = 1'b0;
  logic block_done;
  logic aligned;
  logic steady;
  logic window_done;
  logic settled;
  int   errors = 0;
  int   blocks;
  int   windows;

  lock_detect dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t", what, $realtime);
    end
  endtask

  // a block of 64 bits with the given number of ones, spread through it
  task automatic block_of(input int ones);
    for (int i = 0; i < 64; i++) begin
      tdc_bit = (i * ones) % 64 + ones >= 64;
      @(negedge clk);
    end
  endtask

  // the same, with one overload reset at a cycle of the block
  task automatic block_with_overload(input int ones, input int at);
    for (int i = 0; i < 64; i++) begin
      tdc_bit  = (i * ones) % 64 + ones >= 64;
      overload = i == at;
      @(negedge clk);
    end
    overload = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(!aligned && !settled && !block_done && !window_done, "reset values");
    #20 rst_n = 1'b1;
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    check(!block_done, "no strobe after clear");

    // limits of a block, 7 and 57 ones pass, 6 and 58 fail
    block_of(7);
    block_of(57);
    check(block_done && aligned && !steady, "57 ones aligned, not steady");
    block_of(58);
    check(block_done && !aligned, "58 ones not aligned");
    block_of(6);
    check(block_done && !aligned && window_done && !settled,
          "6 ones not aligned, a window of 128 ones with blocks beyond 0.5 not settled");

    // a block of 24 to 40 ones is steady
    block_of(24);
    check(block_done && steady, "24 ones steady");
    block_of(40);
    check(block_done && steady, "40 ones steady");
    block_of(41);
    check(block_done && !steady && aligned, "41 ones aligned, not steady");
    block_of(23);
    check(block_done && !steady, "23 ones not steady");

    // a window of 160 ones settles, 161 does not
    block_of(40);
    block_of(40);
    block_of(40);
    block_of(40);
    check(window_done && settled, "160 ones settled");
    block_of(40);
    block_of(40);
    block_of(40);
    block_of(41);
    check(window_done && !settled && aligned, "161 ones not settled");
    block_of(24);
    block_of(24);
    block_of(24);
    block_of(24);
    check(window_done && settled, "96 ones settled");
    block_of(24);
    block_of(24);
    block_of(24);
    block_of(23);
    check(window_done && !settled, "95 ones not settled");

    // each block of a window within 0.5, 16 to 48 ones
    block_of(48);
    block_of(16);
    block_of(48);
    block_of(16);
    check(window_done && settled, "blocks of 48 and 16 ones settled");
    block_of(32);
    block_of(32);
    block_of(49);
    block_of(15);
    check(window_done && !settled, "blocks of 49 and 15 ones not settled");

    // one block saturated and one empty, with a total of 128 ones
    block_of(64);
    block_of(0);
    block_of(32);
    block_of(32);
    check(window_done && !settled, "a saturated and an empty block not settled");
    block_of(32);
    block_of(32);
    check(window_done && settled, "settled once both have left the window");

    // an overload reset keeps its block's windows from settling, also at a block's last cycle
    block_with_overload(32, 10);
    check(window_done && !settled && steady && !aligned, "no window with an overload reset settles, nor is its block aligned");
    block_of(32);
    block_of(32);
    block_of(32);
    check(window_done && !settled, "the overload reset holds for four blocks");
    block_of(32);
    check(window_done && settled, "settled once the overload reset has left the window");
    block_with_overload(32, 63);
    check(window_done && !settled && !aligned, "an overload reset at the last cycle of a block counts");

    // strobes come every 64 cycles
    blocks = 0;
    windows = 0;
    repeat (1024) begin
      @(posedge clk) #1;
      blocks += block_done;
      windows += window_done;
    end
    check(blocks == 16 && windows == 16, "a block every 64 cycles and a window of the last four at each");

    // clear restarts the windows, and the first window comes after four blocks
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    check(!aligned && !settled, "clear drops the flags");
    windows = 0;
    repeat (3 * 64) begin
      @(posedge clk) #1;
      windows += window_done;
    end
    check(windows == 0, "no window before four blocks");

    if (errors != 0)
      $fatal(1, "lock_detect: %0d mismatches", errors);
    $display("PASS lock_detect");
    $finish;
  end

endmodule
