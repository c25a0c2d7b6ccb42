`timescale 1ns / 1ps

module sequencer_test;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               run = 1'b0;
  logic               commit = 1'b0;
  logic [20:0]        start_word = {5'd27, 16'd53281};
  logic [1:0]         mode = 2'd0;
  logic [15:0]        slope = 16'd1678;
  logic [15:0]        ramp = 16'd10000;
  logic               tdc_bit = 1'b0;
  logic [9:0]         edge_count = '0;
  logic [25:0]        accumulator_value;
  logic [25:0]        chirp_offset = '0;
  logic               flyback = 1'b0;
  logic [25:0]        flyback_preset = '0;
  logic               wide = 1'b0;
  logic               blank = 1'b0;
  logic               overload = 1'b0;
  logic [3:0]         state;
  logic [3:0]         band;
  logic [2:0]         step;
  logic [15:0]        gain;
  logic [15:0]        integral_gain;
  logic               load;
  logic [25:0]        preset;
  logic [7:0]         tap_mask;
  logic [7:0]         tap_value;
  logic               tdc_clear;
  logic [20:0]        word_target;
  logic               crossing_open;
  logic               replica_enable;
  logic               replica_faster;
  logic               replica_slower;
  logic               lms_load;
  logic               lms_enable;
  logic               lms_train;
  logic               chirp_run;
  logic               chirp_restart;
  logic signed [15:0] base_feed;
  logic               lock;
  logic               lol;
  logic               cal_fail;
  logic [15:0]        tuning_gain;
  logic [15:0]        proportional;
  logic [9:0]         count_low;
  logic [9:0]         count_high;
  logic [11:0]        acquire_cycles;
  logic [2:0]         trimmed_step;
  logic [1:0]         run_mode;
  logic [15:0]        run_slope;
  logic [15:0]        run_ramp;
  logic               slip_up;
  logic               slip_down;

  int                 errors = 0;
  int                 seed = 17;
  int                 cycles;
  real                edges = 0.0;
  real                band_top_hz = 2.95e9;
  real                band_step_hz = 30e6;
  real                code_hz = 250e3;
  real                tap_hz = 300e3;
  real                acc_hz;
  real                acc_code;
  logic               force_ones = 1'b0;
  logic               force_zeros = 1'b0;
  logic [25:0]        before_edge;
  logic [25:0]        held;

  sequencer dut (.*);

  always #5 clk = ~clk;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      $display("FAIL %s at %t", what, $realtime);
    end
  endtask

  // oscillator of a band and a tune code: band 0 the highest, code 0 the lowest frequency in a band
  function automatic real oscillator(input int band_code, input real code, input int taps_high);
    return band_top_hz - band_step_hz * band_code + code_hz * code + tap_hz * taps_high;
  endfunction

  // an ideal loop: in lock the accumulator sits where the oscillator meets the word, with four taps
  // high on average and the forced taps counted, and the bit is random
  function automatic int forced_high();
    int count = 0;
    for (int i = 0; i < 8; i++)
      if (tap_mask[i])
        count += tap_value[i];
    return count;
  endfunction

  always @(posedge clk) begin
    #1;
    if (load || state < 4'd3) begin
      held = preset;
    end else begin
      acc_hz = (word_target / 65536.0) * 100e6 - oscillator(band, 0, 0)
             - tap_hz * (forced_high() + 0.5 * (8 - $countones(tap_mask)));
      acc_code = acc_hz / code_hz;
      held = 26'(longint'(acc_code * 65536.0));
    end
    accumulator_value = held;
  end

  // divider edges at 28 from the preset code while the loop is open
  always @(posedge clk) begin
    edges += oscillator(band, preset / 65536.0, 4) / 28.0 / 100e6;
    edge_count <= 10'(longint'($floor(edges)));
  end

  // the bit alternates through the trim, whose readings take the bit's mean as the loop's own answer
  always @(negedge clk)
    tdc_bit = force_ones | (!force_zeros & (state == 4'd5 ? !tdc_bit : ($urandom(seed) % 2)));

  always @(negedge clk)
    before_edge = accumulator_value;

  task automatic wait_state(input logic [3:0] wanted, input int limit);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
    #2;
  endtask

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #1 rst_n = 1'b0;
    #1 check(state == 0 && tdc_clear && load && !lock && !lol && !cal_fail, "reset values");
    #20 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check(state == 0, "idle until run");

    // 2.7813 GHz: bands reach down to 2.95 - 0.03 b GHz at code 0, with 1.2 MHz of four taps, so band 7
    // at 2.7412 GHz is the highest at or below 2.7413 GHz, and it reaches 2.997 GHz at code 1023
    @(negedge clk) run = 1'b1;
    wait_state(4'd2, 200);
    check(state == 2 && cycles <= 110, "start lasts 1 us");
    wait_state(4'd3, 3000);
    check(state == 3, "search ends in acquire");
    check(band == 7, $sformatf("band 7 chosen, not %0d", band));
    check(count_low >= 273 && count_low <= 275, $sformatf("count at code 0 is 274, not %0d", count_low));
    check(count_high >= 299 && count_high <= 301, $sformatf("count at the top code is 300, not %0d", count_high));
    // the middle code counts 286 or 287, 2.869 GHz, and the middle slope taken at 2.4 times the band's mean
    // puts 2.8 GHz 115 codes below it, where this straight curve has 2.83 GHz
    @(posedge clk) #2;
    check(preset >> 16 >= 26'd390 && preset >> 16 <= 26'd420, $sformatf("acquire preset code %0d", preset >> 16));
    check(word_target == {5'd28, 16'd0} && !tdc_clear && step == 3'd4, "acquire at integer 28 with the tdc released");
    check(gain == {integral_gain[11:0], 4'b0}, "sixteen times the gain until a block is aligned");
    check(!crossing_open, "word crossing closed through the acquire");
    check(load && tap_mask == 8'hff, "loop held while the divider sweeps to the reference edge");

    // the ideal loop aligns at once, so the fractional word follows with the cancellation trained
    wait_state(4'd4, 2000);
    check(state == 4 && crossing_open, "fractional after acquire, with the word crossing open");
    check(acquire_cycles >= 12'd128 && acquire_cycles <= 12'd200, $sformatf("acquire of %0d cycles", acquire_cycles));
    check(gain == {integral_gain[13:0], 2'b0}, "four times the gain in the fractional step");
    wait_state(4'd5, 2000);
    check(state == 5 && word_target == start_word && lms_enable, "trim at the fractional word");
    check(cycles >= 129 && cycles <= 200, $sformatf("fractional step of %0d cycles, two steady blocks", cycles));

    // trim: 4 MHz is 16 codes, and two taps are 600 kHz, 2.4 codes, so the whole path is 2.4 MHz at
    // code 4. with tt's steps a code, the largest path at or below 0.432 of 4 MHz is code 3 with seven
    // live taps, 1.62 MHz or 6.5 codes, and the gain at 0.0026 of it is 1105
    wait_state(4'd6, 3000);
    check(state == 6, "lock state after the trim");
    check(tuning_gain >= 16'd32700 && tuning_gain <= 16'd32840, $sformatf("tuning gain %0d, 16 codes in 1/2048", tuning_gain));
    check(proportional >= 16'd4890 && proportional <= 16'd4940, $sformatf("two taps %0d, 2.4 codes in 1/2048", proportional));
    check(trimmed_step == 3'd3, $sformatf("size code %0d", trimmed_step));
    check(tap_mask == 8'b1000_0000 && !tap_value[7], "seven live taps, the oldest forced low");
    check(integral_gain >= 16'd1090 && integral_gain <= 16'd1115, $sformatf("integral gain %0d", integral_gain));
    repeat (600) @(posedge clk);
    #2 check(lock && !lol && chirp_run, "lock flag after a window");
    // slope 1678 of 2^-24 is 10 kHz a cycle, 0.04 codes, 2621 accumulator LSBs
    check(base_feed >= 16'sd2600 && base_feed <= 16'sd2640, $sformatf("fed-forward slope %0d", base_feed));

    // a flyback presets the accumulator
    @(negedge clk);
    flyback_preset = 26'd12345678;
    flyback = 1'b1;
    @(negedge clk);
    flyback = 1'b0;
    @(posedge clk) #2;
    check(preset == 26'd12345678, "flyback preset");

    // a block of ones in lock is a loss of lock, and the band search runs again
    @(negedge clk) force_ones = 1'b1;
    cycles = 0;
    while (!lol && cycles < 200) begin
      @(posedge clk);
      cycles++;
    end
    #2 check(lol && !lock, "loss of lock on a block of ones");
    @(negedge clk) force_ones = 1'b0;
    wait_state(4'd2, 20);
    check(state == 2 && tdc_clear, "band search reruns");
    wait_state(4'd6, 10000);
    repeat (600) @(posedge clk);
    #2 check(lock && !lol, "locks again and clears lol");

    // with taps of 331 kHz the two-tap reading is 5,423, and the largest path at or below the limit is code 4
    // with five live taps, 1.65 MHz, with the oldest tap forced high and the next two low
    @(negedge clk) run = 1'b0;
    tap_hz = 331e3;
    @(negedge clk) run = 1'b1;
    wait_state(4'd6, 10000);
    check(trimmed_step == 3'd4, $sformatf("size code %0d with the larger taps", trimmed_step));
    check(tap_mask == 8'b1110_0000 && tap_value[7:5] == 3'b100, "five live taps, the oldest forced high and the next two low");
    check(integral_gain >= 16'd1100 && integral_gain <= 16'd1140, $sformatf("integral gain %0d with five live taps", integral_gain));
    tap_hz = 300e3;

    // 2.8512 GHz: the middle band's count predicts band 4, whose bottom at 2.8312 GHz lies above the limit
    // of 2.81 GHz, so band 5 is counted next
    @(negedge clk) run = 1'b0;
    @(negedge clk);
    start_word = {5'd28, 16'd33554};
    run = 1'b1;
    wait_state(4'd3, 3000);
    check(state == 3 && band == 5, $sformatf("band 5 after a missed prediction, not %0d", band));
    check(count_low >= 279 && count_low <= 281, $sformatf("count at code 0 is 280, not %0d", count_low));

    // in the acquire a run of 16 ones moves the divider one period earlier and steps the accumulator up by
    // five word steps of 1/128, as does the next move the same way. a run of zeros then clears the tdc
    // without a move and raises the size code to 7, and the zeros that follow move the divider later with
    // a step down
    cycles = 0;
    while (load && cycles < 300) begin
      @(posedge clk);
      cycles++;
    end
    @(negedge clk) force_ones = 1'b1;
    for (int move = 0; move < 2; move++) begin
      cycles = 0;
      do begin
        @(posedge clk) #2;
        cycles++;
      end while (!slip_down && cycles < 40);
      check(slip_down && load && preset == before_edge + 5 * dut.kacc,
            $sformatf("move %0d earlier with a step of %0d, not %0d", move, 5 * dut.kacc, preset - before_edge));
    end
    @(negedge clk) begin
      force_ones  = 1'b0;
      force_zeros = 1'b1;
    end
    cycles = 0;
    do begin
      @(posedge clk) #2;
      cycles++;
      check(!slip_up && !slip_down, "no move on the first run back");
    end while (step != 3'd7 && cycles < 40);
    check(step == 3'd7 && !load, "size code 7 without a step on the first run back");
    cycles = 0;
    do begin
      @(posedge clk) #2;
      cycles++;
    end while (!tdc_clear && cycles < 5);
    check(tdc_clear && !slip_up, "the tdc cleared without a move");
    cycles = 0;
    do begin
      @(posedge clk) #2;
      cycles++;
    end while (!slip_up && cycles < 40);
    check(slip_up && load && preset == before_edge - 5 * dut.kacc, "the next run of zeros moves later with a step down");
    @(negedge clk) force_zeros = 1'b0;

    // a target below every band fails the search
    @(negedge clk) run = 1'b0;
    @(negedge clk);
    start_word = {5'd23, 16'd0};
    run = 1'b1;
    wait_state(4'd7, 4000);
    check(state == 7 && cal_fail && tdc_clear && !lock, "cal_fail below every band");

    // and a chirp whose end lies above the band
    @(negedge clk) run = 1'b0;
    @(negedge clk);
    start_word = {5'd27, 16'd53281};
    mode = 2'd1;
    ramp = 16'd40000;
    run = 1'b1;
    wait_state(4'd7, 4000);
    check(state == 7 && cal_fail, "cal_fail for a chirp past the band's top");

    if (errors != 0)
      $fatal(1, "sequencer: %0d mismatches", errors);
    $display("PASS sequencer");
    $finish;
  end

endmodule
