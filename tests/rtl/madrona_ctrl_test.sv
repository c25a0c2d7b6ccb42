`timescale 1ps / 1ps

module madrona_ctrl_test;

  logic        clk_ref = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n;
  logic        tdc_bit = 1'b0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [15:0] reg_wdata = '0;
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

  int          errors = 0;
  int          seed = 23;
  int          unknown = 0;
  logic        watching = 1'b0;
  logic [15:0] value;
  int          codes_seen_low = 0;

  madrona_ctrl dut (.*);

  always #5000 clk_ref = ~clk_ref;

  // the divider runs at 110 MHz, above every band's count at 28 for a 2.75 GHz target
  always #4545 clk_div = ~clk_div;

  always @(negedge clk_ref)
    #50 tdc_bit = $urandom(seed) % 2;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t", what, $realtime);
    end
  endtask

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_address = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic read(input logic [4:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_address = address;
    #1 data = reg_rdata;
  endtask

  task automatic expect_register(input logic [4:0] address, input logic [15:0] expected, input string name);
    read(address, value);
    check(value === expected, $sformatf("%s reads %0d, expected %0d", name, value, expected));
  endtask

  // every output known from the reset on
  always @(posedge clk_ref) begin
    if (watching && ^{reg_rdata, band, pstep, ptap, dac_code, mod, cancel_code, dither, tdc_rst, lock, lol, cal_fail} === 1'bx)
      unknown++;
    if (watching && dut.control.state == 4'd2 && dut.control.timer > 16'd20)
      codes_seen_low += dac_code == 10'd0;
  end

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1000 rst_n = 1'b0;
    watching = 1'b1;
    #30000 rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);

    // reset values
    expect_register(5'h00, 16'h0002, "control");
    expect_register(5'h01, 16'd27, "start integer");
    expect_register(5'h02, 16'h8000, "start fraction");
    expect_register(5'h03, 16'd1678, "slope");
    expect_register(5'h04, 16'd10000, "ramp");
    expect_register(5'h05, 16'd256, "cancel start");
    expect_register(5'h06, 16'd0, "mode");
    expect_register(5'h10, 16'd0, "status idle");
    expect_register(5'h11, 16'd8, "band");
    expect_register(5'h12, 16'd4, "step");
    expect_register(5'h13, 16'd1024, "integral gain");
    expect_register(5'h15, 16'd0, "tuning gain");
    expect_register(5'h1b, 16'd28, "word integer");
    expect_register(5'h1f, 16'd0, "unused address");
    check(tdc_rst && dac_code == 10'd512 && ptap == 8'b0101_0101 && !lock && !lol && !cal_fail, "idle outputs");

    // writes read back
    write(5'h03, 16'd3355);
    write(5'h04, 16'd5000);
    write(5'h05, 16'd200);
    write(5'h06, 16'd2);
    write(5'h01, 16'd27);
    write(5'h02, 16'd32768);
    expect_register(5'h03, 16'd3355, "slope written");
    expect_register(5'h04, 16'd5000, "ramp written");
    expect_register(5'h05, 16'd200, "cancel start written");
    expect_register(5'h06, 16'd2, "mode written");
    write(5'h06, 16'd0);

    // start: the search holds the tdc, counts at both ends of the tune dac, and fails the target
    write(5'h00, 16'h0003);
    repeat (150) @(posedge clk_ref);
    read(5'h10, value);
    check(value[7:4] == 4'd2 && tdc_rst, "searching with the tdc held");
    while (!cal_fail && $realtime < 40_000_000)
      @(posedge clk_ref);
    check(cal_fail && !lock, "cal_fail for a divider above every band");
    check(codes_seen_low > 520, $sformatf("two counts at the lowest code, %0d cycles there", codes_seen_low));
    read(5'h10, value);
    check(value[2] && value[7:4] == 4'd7, "status shows the failure");
    read(5'h19, value);
    check(value >= 16'd306 && value <= 16'd310, $sformatf("count of 308 edges in 280 cycles, read %0d", value));
    read(5'h1d, value);
    check(value == 16'd0, $sformatf("no acquire before the failure, read %0d cycles", value));
    repeat (100) @(posedge clk_ref);
    check(tdc_rst && cal_fail, "held after the failure");

    // clearing run returns to idle
    write(5'h00, 16'h0002);
    repeat (3) @(posedge clk_ref);
    check(!cal_fail && tdc_rst, "idle again");
    check(unknown == 0, $sformatf("%0d cycles with an unknown output", unknown));

    if (errors != 0)
      $fatal(1, "madrona_ctrl: %0d mismatches", errors);
    $display("PASS madrona_ctrl");
    $finish;
  end

endmodule
