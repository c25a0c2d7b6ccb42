`timescale 1ns / 1ps

module cancel_test;

  logic               clk_ref = 1'b0;
  logic               rst_n = 1'b0;
  logic signed [17:0] phase_error = '0;
  logic        [8:0]  gain = 9'd256;
  logic        [6:0]  code;
  logic signed [6:0]  signed_code;
  int                 errors = 0;
  int                 gains[4] = '{0, 205, 301, 511};

  cancel dut (.*);

  assign signed_code = code;

  always #5 clk_ref = ~clk_ref;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t, phase error %0d, code %0d", what, $realtime, phase_error, signed_code);
    end
  endtask

  // -round(64 e g / 256), saturated, from real arithmetic
  function automatic int expected(input int value);
    int rounded;
    rounded = -int'($floor(64.0 * value / 65536.0 * gain / 256.0 + 0.5));
    if (rounded > 63) rounded = 63;
    if (rounded < -64) rounded = -64;
    return rounded;
  endfunction

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #12 rst_n = 1'b1;
    check(code == 0, "reset value");

    // a new error lands 0.5 ns after the rising edge and must wait for the falling edge
    for (int value = -65535; value <= 65536; value += 3) begin
      @(posedge clk_ref);
      #0.5 phase_error = value;
      #4.3 check(signed_code == expected(value - 3) || value == -65535, "held until the falling edge");
      @(negedge clk_ref);
      #0.2 check(signed_code == expected(value), "code after the falling edge");
    end

    // known codes and both signs
    phase_error = 18'sd65536;
    @(negedge clk_ref) #0.2 check(signed_code == -64, "late edge by one period");
    phase_error = -18'sd65535;
    @(negedge clk_ref) #0.2 check(signed_code == 63, "early edge saturates at 63");
    phase_error = 18'sd16384;
    @(negedge clk_ref) #0.2 check(signed_code == -16, "a quarter period late");
    phase_error = -18'sd16384;
    @(negedge clk_ref) #0.2 check(signed_code == 16, "a quarter period early");
    phase_error = 18'sd2560;
    @(negedge clk_ref) #0.2 check(signed_code == -3, "half a step rounds up");
    phase_error = 18'sd2559;
    @(negedge clk_ref) #0.2 check(signed_code == -2, "under half a step rounds down");

    // gains above and below one, both signs, and saturation at the scaled ends
    foreach (gains[index]) begin
      gain = gains[index];
      for (int value = -131072; value <= 131071; value += 97) begin
        phase_error = value;
        @(negedge clk_ref) #0.2 check(signed_code == expected(value), "scaled code");
      end
    end
    gain = 9'd301;
    phase_error = 18'sd52429;
    @(negedge clk_ref) #0.2 check(signed_code == -60, "0.8 period late at a gain of 1.18");
    phase_error = -18'sd52429;
    @(negedge clk_ref) #0.2 check(signed_code == 60, "0.8 period early at a gain of 1.18");
    gain = 9'd205;
    phase_error = 18'sd52429;
    @(negedge clk_ref) #0.2 check(signed_code == -41, "0.8 period late at a gain of 0.8");

    if (errors != 0)
      $fatal(1, "cancel: %0d mismatches", errors);
    $display("PASS cancel");
    $finish;
  end

endmodule
