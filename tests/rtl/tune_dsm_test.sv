`timescale 1ns / 1ps

module tune_dsm_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [17:0] word = '0;
  logic [9:0]  code;
  int          errors = 0;

  tune_dsm dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t, word %0d, code %0d", what, $realtime, word, code);
    end
  endtask

  // mean of 1024 codes from reset, against the word over 256, within 1/1024 of a code, and the
  // error summed twice within one code, which a first-order modulator does not hold
  task automatic run_mean(input logic [17:0] value);
    longint sum;
    longint first_sum;
    longint second_sum;
    int     lowest;
    int     highest;
    word = value;
    rst_n = 1'b0;
    #2 rst_n = 1'b1;
    sum = 0;
    first_sum = 0;
    second_sum = 0;
    lowest = 1 << 20;
    highest = -1;
    repeat (1024) begin
      @(posedge clk);
      #1;
      sum += code;
      first_sum += 256 * longint'(code) - longint'(value);
      second_sum += first_sum;
      check(second_sum > -256 && second_sum <= 0, "second-order shaping");
      if (code < lowest) lowest = code;
      if (code > highest) highest = code;
    end
    check((sum * 256 - 1024 * longint'(value)) * 1024 < 1024 * 256
          && (1024 * longint'(value) - sum * 256) * 1024 < 1024 * 256, "mean over 1024 cycles");
    check(lowest >= int'(value >> 8) - 1 && highest <= int'(value >> 8) + 2, "swing of -1 to +2");
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    @(negedge clk);

    run_mean(18'd131072);
    run_mean(18'd131073);
    run_mean(18'd131327);
    run_mean(18'd90000);
    run_mean(18'd200001);
    run_mean(18'd777);
    run_mean(18'd261000);

    // ends saturate instead of wrapping
    word = 18'd3;
    repeat (300) begin
      @(posedge clk);
      #1 check(code <= 2, "bottom end");
    end
    word = 18'h3ffff;
    repeat (300) begin
      @(posedge clk);
      #1 check(code >= 1021, "top end");
    end

    if (errors != 0)
      $fatal(1, "tune_dsm: %0d mismatches", errors);
    $display("PASS tune_dsm");
    $finish;
  end

endmodule
