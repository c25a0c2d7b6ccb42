`timescale 1ps/1ps

module slip_sync_test;

  logic               clk_ref = 1'b0;
  logic               clk_div = 1'b0;
  logic               rst_n = 1'b1;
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
  logic               slip_up = 1'b0;
  logic               slip_down = 1'b0;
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
  logic [25:0]        accumulator_value;

  logic               plain_started;
  logic [3:0]         plain_mod;
  logic signed [17:0] plain_error;

  localparam real REFERENCE = 10000.0;
  localparam real DIVIDER_HIGH = 3000.0;
  localparam real MARGIN = 1000.0;
  localparam int  PHASES = 24;

  int                 errors = 0;
  int                 seed = 17;
  real                vco_period;
  real                start_offset;
  logic               divider_run = 1'b0;
  logic               divider_stopped = 1'b1;
  logic               aligned = 1'b0;
  real                last_divider_edge = -1.0e9;
  real                last_word_change = -1.0e9;
  longint             edges = 0;
  longint             released = 0;
  longint             dut_periods = 0;
  longint             plain_periods = 0;
  int                 applied = 0;
  int                 word_steps = 0;
  int                 taken_up = 0;
  int                 taken_down = 0;
  int                 requested_up = 0;
  int                 requested_down = 0;
  longint             pending_up[$];
  longint             pending_down[$];
  logic               up_seen = 1'b0;
  logic               down_seen = 1'b0;

  madrona_loop dut (.*);

  // the same word into a modulator that never slips
  mash11 plain (
    .clk           (clk_div),
    .rst_n         (dut.div_rst_n),
    .word_integer  (dut.integer_ref),
    .word_fraction (dut.fraction_ref),
    .longer        (1'b0),
    .shorter       (1'b0),
    .started       (plain_started),
    .mod           (plain_mod),
    .phase_error   (plain_error)
  );

  always #(REFERENCE / 2) clk_ref = ~clk_ref;

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      errors++;
      if (errors < 20)
        $display("FAIL %s at %t, vco period %.3f ps, start %.1f ps", what, $realtime, vco_period, start_offset);
    end
  endtask

  // divider
  // each cycle counts, in oscillator periods, the modulus that was presented in the cycle before,
  // with the slip's pulse of that cycle, and the modulator takes the word on the rising edge
  initial forever begin
    int modulus;
    int plain_modulus;
    wait (divider_run);
    divider_stopped = 1'b0;
    #(start_offset);
    while (divider_run) begin
      if (dut.longer) begin
        check(pending_up.size() > 0, "no slip up taken without a request");
        if (pending_up.size() > 0)
          check(edges + 1 - first_edge(pending_up.pop_front()) <= 3, "slip up taken by the third divider edge");
        applied++;
        taken_up++;
      end
      if (dut.shorter) begin
        check(pending_down.size() > 0, "no slip down taken without a request");
        if (pending_down.size() > 0)
          check(edges + 1 - first_edge(pending_down.pop_front()) <= 3, "slip down taken by the third divider edge");
        applied--;
        taken_down++;
      end
      modulus = mod + 16;
      plain_modulus = (plain_started ? plain_mod : dut.idle_mod) + 16;
      dut_periods += modulus;
      plain_periods += plain_modulus;
      check(dut_periods - plain_periods == applied, "each slip moves its divider cycle by one period");
      if (dut.div_rst_n === 1'b1)
        check($realtime - last_word_change >= MARGIN, "word steady before the divider edge");
      last_divider_edge = $realtime;
      clk_div = 1'b1;
      edges++;
      #(DIVIDER_HIGH) clk_div = 1'b0;
      #(modulus * vco_period - DIVIDER_HIGH);
    end
    divider_stopped = 1'b1;
  end

  // the first divider edge that the synchronizer can take a toggle on, counted from one
  function automatic longint first_edge(input longint toggled);
    return toggled > released ? toggled : released;
  endfunction

  always @(posedge dut.div_rst_n)
    released = edges + 1;

  always @(dut.slips.up_toggle) begin
    if (dut.ref_rst_n === 1'b1) begin
      pending_up.push_back(edges + 1);
      up_seen = 1'b1;
    end
  end

  always @(dut.slips.down_toggle) begin
    if (dut.ref_rst_n === 1'b1) begin
      pending_down.push_back(edges + 1);
      down_seen = 1'b1;
    end
  end

  // torn word
  // the modulator's word may change only 1 ns or more away from every divider edge
  always @(dut.integer_ref or dut.fraction_ref) begin
    if (dut.div_rst_n === 1'b1)
      check($realtime - last_divider_edge >= MARGIN, "word steady after the divider edge");
    last_word_change = $realtime;
  end

  // the last divider edge lies within 1 ns before this reference edge, so the next one comes after
  // the falling edge by more than the margin
  always @(posedge clk_ref)
    aligned = divider_run && $realtime - last_divider_edge < 1000.0;

  // requests leave the sequencer's register just after the rising edge, one cycle long
  task automatic request(input logic up);
    @(posedge clk_ref);
    #100;
    slip_up = up;
    slip_down = !up;
    if (up)
      requested_up++;
    else
      requested_down++;
    @(posedge clk_ref);
    #100;
    slip_up = 1'b0;
    slip_down = 1'b0;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(posedge clk_ref);
    #100;
  endtask

  // one run from reset at one start phase of the divider and one divider period
  task automatic run(input real offset, input real mismatch);
    int gap;
    int integer_part;
    vco_period = REFERENCE * (1.0 + mismatch) / 27.8;
    start_offset = offset;

    // a slip in flight when the reset comes is dropped with the modulator's state
    if (divider_run) begin
      request($random(seed) & 1);
      #(($random(seed) & 32'h7fff) % 20000);
    end
    rst_n = 1'b0;
    #1;
    word_integer = 5'd27;
    pending_up.delete();
    pending_down.delete();
    divider_run = 1'b0;
    wait (divider_stopped);
    #1;
    check(!dut.longer && !dut.shorter && mod == 4'd11, "reset clears the slip and the modulus");

    @(posedge clk_ref);
    edges = 0;
    dut_periods = 0;
    plain_periods = 0;
    applied = 0;
    released = 0;
    taken_up = 0;
    taken_down = 0;
    requested_up = 0;
    requested_down = 0;
    up_seen = 1'b0;
    down_seen = 1'b0;
    divider_run = 1'b1;
    idle(3);
    rst_n = 1'b1;

    // a slip on the first cycle of the reference domain, while the divider domain is still held
    wait (dut.ref_rst_n === 1'b1);
    #100;
    slip_down = 1'b1;
    requested_down++;
    @(negedge clk_ref);
    #1 check(dut.div_rst_n !== 1'b1, "divider domain held when the slip comes");
    @(posedge clk_ref);
    #100;
    slip_down = 1'b0;

    // slips of either direction, two to nine reference cycles apart as the sequencer's eight
    // are, with word steps of three bits in the integer only while the divider edge is aligned
    integer_part = 27;
    for (int slip = 0; slip < 60; slip++) begin
      gap = 1 + ($random(seed) & 32'h7fff) % 8;
      repeat (gap) begin
        @(posedge clk_ref);
        #100;
        if (aligned && ($random(seed) & 7) == 0) begin
          integer_part = integer_part == 27 ? 28 : 27;
          word_integer = 5'(integer_part);
          word_steps++;
        end
      end
      request($random(seed) & 1);
    end

    // opposite directions on adjacent cycles, and then on one cycle
    @(posedge clk_ref);
    #100;
    slip_up = 1'b1;
    requested_up++;
    @(posedge clk_ref);
    #100;
    slip_up = 1'b0;
    slip_down = 1'b1;
    requested_down++;
    idle(1);
    slip_down = 1'b0;
    idle(1);
    slip_up = 1'b1;
    slip_down = 1'b1;
    requested_up++;
    requested_down++;
    idle(1);
    slip_up = 1'b0;
    slip_down = 1'b0;

    idle(8);
    check(pending_up.size() == 0 && pending_down.size() == 0, "no slip lost");
    check(taken_up == requested_up && taken_down == requested_down, "every request taken once");
    check(up_seen && down_seen, "slips crossed in both directions");
    check(dut_periods - plain_periods == requested_up - requested_down, "divider count moved by the slips");
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int phase = 0; phase < PHASES; phase++) begin
      run(phase * REFERENCE / PHASES, 0.002);
      run(phase * REFERENCE / PHASES + REFERENCE / (2 * PHASES), -0.002);
    end
    check(word_steps > 2 * PHASES, "word steps in aligned windows");

    if (errors != 0)
      $fatal(1, "slip_sync: %0d mismatches", errors);
    $display("PASS slip_sync");
    $finish;
  end

endmodule
