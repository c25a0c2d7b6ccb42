`timescale 1ps/1ps

module madrona_loop (
  input  logic               clk_ref,
  input  logic               clk_div,
  input  logic               rst_n,
  input  logic               tdc_bit,
  input  logic [4:0]         word_integer,
  input  logic [15:0]        word_fraction,
  input  logic [15:0]        gain,
  input  logic [25:0]        preset,
  input  logic [8:0]         cancel_gain,
  input  logic               dither_enable,
  input  logic [3:0]         band_select,
  input  logic [2:0]         step_select,
  input  logic               load,
  input  logic signed [15:0] slope,
  input  logic [7:0]         tap_mask,
  input  logic [7:0]         tap_value,
  input  logic               tdc_clear,
  input  logic               slip_up,
  input  logic               slip_down,
  output logic [7:0]         ptap,
  output logic [9:0]         dac_code,
  output logic [3:0]         mod,
  output logic [6:0]         cancel_code,
  output logic               dither,
  output logic               tdc_rst,
  output logic               overload_reset,
  output logic               loop_hold,
  output logic [3:0]         band,
  output logic [2:0]         pstep,
  output logic signed [17:0] phase_error,
  output logic [25:0]        accumulator_value
);

  logic [1:0]  ref_sync;
  logic        ref_rst_n;
  logic [1:0]  hold_count;
  logic        overload_hold;
  logic [7:0]  fir_taps;
  logic [1:0]  div_sync;
  logic        div_rst_n;
  logic [4:0]  integer_ref;
  logic [15:0] fraction_ref;
  logic [25:0] accumulated;
  logic [9:0]  tuned_code;
  logic        mash_started;
  logic [3:0]  mash_mod;
  logic [3:0]  idle_mod;
  logic        longer;
  logic        shorter;
  logic signed [17:0] modulator_error;

  // reset release, reference domain
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      ref_sync <= '0;
    else
      ref_sync <= {ref_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_sync[1];

  // start-up hold, four cycles past the release
  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      hold_count <= '0;
      loop_hold  <= 1'b1;
    end else if (loop_hold) begin
      hold_count <= hold_count + 1'b1;
      if (&hold_count)
        loop_hold <= 1'b0;
    end
  end

  // overload
  assign overload_hold = loop_hold | tdc_clear;

  overload detector (
    .clk     (clk_ref),
    .rst_n   (ref_rst_n),
    .hold    (overload_hold),
    .tdc_bit (tdc_bit),
    .reset   (overload_reset)
  );

  // the detector is cleared while the loop is held or the tdc cleared, so no two of them change at
  // the same clock edge and the or gate cannot glitch
  assign tdc_rst = loop_hold | tdc_clear | overload_reset;

  // frequency word crossing
  // the word is taken on the reference's falling edge, which lies 4 ns or more from
  // every divider edge once the loop is aligned, and it changes only then
  always_ff @(negedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      integer_ref  <= '0;
      fraction_ref <= '0;
    end else begin
      integer_ref  <= word_integer;
      fraction_ref <= word_fraction;
    end
  end

  // divider domain start
  // the modulator starts with the reference domain, through a two-flop synchronizer, so the
  // divider runs at the fractional ratio before the tdc leaves reset
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n)
      div_sync <= '0;
    else
      div_sync <= {div_sync[0], ref_rst_n};
  end

  assign div_rst_n = div_sync[1];

  // proportional path
  // a clear of the tdc also centres the taps, because after a move of the divider their bits point at a
  // phase one period away
  prop_fir fir (
    .clk     (clk_ref),
    .rst_n   (ref_rst_n),
    .hold    (loop_hold | tdc_clear),
    .tdc_bit (tdc_bit),
    .ptap    (fir_taps)
  );

  // forced taps for the trim
  assign ptap = (fir_taps & ~tap_mask) | (tap_value & tap_mask);

  // integral path
  accumulator integral (
    .clk     (clk_ref),
    .rst_n   (ref_rst_n),
    .tdc_bit (tdc_bit),
    .gain    (gain),
    .slope   (slope),
    .load    (loop_hold | load),
    .preset  (preset),
    .value   (accumulated)
  );

  assign accumulator_value = accumulated;

  tune_dsm tune (
    .clk   (clk_ref),
    .rst_n (ref_rst_n),
    .word  (accumulated[25:8]),
    .code  (tuned_code)
  );

  // the preset code is shown while the loop is held, so the tune dac never sees the reset state
  assign dac_code = loop_hold ? preset[25:16] : tuned_code;

  // divider slip
  // a slip lengthens or shortens one divider cycle by one oscillator period. it crosses as a toggle
  // and not through the word, because the divider edge has no fixed phase to the reference while
  // the sequencer slips
  slip_sync slips (
    .clk_ref   (clk_ref),
    .clk_div   (clk_div),
    .ref_rst_n (ref_rst_n),
    .div_rst_n (div_rst_n),
    .slip_up   (slip_up),
    .slip_down (slip_down),
    .longer    (longer),
    .shorter   (shorter)
  );

  // fractional divider
  mash11 modulator (
    .clk           (clk_div),
    .rst_n         (div_rst_n),
    .word_integer  (integer_ref),
    .word_fraction (fraction_ref),
    .longer        (longer),
    .shorter       (shorter),
    .started       (mash_started),
    .mod           (mash_mod),
    .phase_error   (modulator_error)
  );

  // the divider takes a modulus one cycle after it is presented, so the error is held one more
  // divider cycle to meet the edge that it belongs to
  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n)
      phase_error <= '0;
    else
      phase_error <= modulator_error;
  end

  // the integer modulus is shown until the modulator's first update, so the divider never divides by 16
  assign idle_mod = word_integer[4] ? word_integer[3:0] : 4'd0;
  assign mod = mash_started ? mash_mod : idle_mod;

  // cancellation
  cancel canceller (
    .clk_ref     (clk_ref),
    .rst_n       (ref_rst_n),
    .phase_error (phase_error),
    .gain        (cancel_gain),
    .code        (cancel_code)
  );

  // dither
  prbs dither_source (
    .clk    (clk_ref),
    .rst_n  (ref_rst_n),
    .enable (dither_enable),
    .dither (dither)
  );

  assign band  = band_select;
  assign pstep = step_select;

endmodule
