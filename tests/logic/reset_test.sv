`timescale 1ps / 1ps

module reset_test;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n;
  logic        tdc_bit;
  logic        reg_write;
  logic [4:0]  reg_address;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [2:0]  pstep;
  logic [7:0]  ptap;
  logic [9:0]  dac_code;
  logic [3:0]  mod;
  logic [6:0]  cancel_code;
  logic        dither;
  logic        tdc_rst;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  int          seed = 31;
  logic        watching = 1'b0;
  logic [10:0] unknown = '0;
  int          samples = 0;

  madrona_ctrl dut (.*);

  // the reference, and a divider near 100 MHz that drifts against it
  always #5000 clk_ref = ~clk_ref;
  always #4987 clk_div = ~clk_div;

  // inputs known from the start, the bit and the register port random
  initial begin
    tdc_bit = 1'b0;
    reg_write = 1'b0;
    reg_address = '0;
    reg_wdata = '0;
  end

  always @(negedge clk_ref) begin
    #50 tdc_bit = $urandom(seed) % 2;
    if (!reg_write)
      reg_address = $urandom(seed) % 32;
  end

  // every output, on both clock edges, from the first assertion of the reset on
  task automatic sample();
    logic [10:0] now;
    now = {^reg_rdata === 1'bx, ^band === 1'bx, ^pstep === 1'bx, ^ptap === 1'bx, ^dac_code === 1'bx,
           ^mod === 1'bx, ^cancel_code === 1'bx, dither === 1'bx || dither === 1'bz,
           tdc_rst === 1'bx || tdc_rst === 1'bz, ^{lock, lol} === 1'bx, cal_fail === 1'bx || cal_fail === 1'bz};
    for (int i = 0; i < 11; i++)
      if (now[i] && !unknown[i])
        $display("unknown output %0d at %t", 10 - i, $realtime);
    unknown |= now;
    samples++;
  endtask

  always @(clk_ref) begin
    #2000;
    if (watching)
      sample();
  end

  initial begin
    $timeformat(-9, 2, " ns", 0);
    // power-up: the reset falls from unknown after 1 ns and is held for five cycles
    #1000 rst_n = 1'b0;
    watching = 1'b1;
    #50000 rst_n = 1'b1;

    // start a sawtooth and let the sequencer run through its search, then reset in the middle of it
    repeat (20) @(posedge clk_ref);
    @(negedge clk_ref);
    reg_address = 5'h06;
    reg_wdata = 16'd2;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_address = 5'h00;
    reg_wdata = 16'h0003;
    @(negedge clk_ref);
    reg_write = 1'b0;
    repeat (3000) @(posedge clk_ref);
    #1300 rst_n = 1'b0;
    #23000 rst_n = 1'b1;
    repeat (2000) @(posedge clk_ref);

    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
