`timescale 1ps / 1ps

module loop_cosim #(
  parameter INTEGER  = 27,
  parameter FRACTION = 52429,
  parameter GAIN     = 3840,
  parameter PRESET   = 33554432,
  parameter BAND     = 8,
  parameter PSTEP    = 4,
  parameter CANCEL   = 256,
  parameter DITHER   = 1,
  parameter SAMPLED  = 1,
  // a rising chirp from RAMP_START cycles after the release: the fraction's step a cycle in 1/256
  // of its LSB, and the accumulator's fed-forward slope that matches it
  parameter RAMP       = 0,
  parameter SLOPE      = 0,
  parameter RAMP_START = 0
) (
  input  logic [3:0]  in,
  output logic [25:0] out_high,
  output logic [30:0] out_low,
  output logic [15:0] out_accumulator
);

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
  logic [25:0]        accumulator_value;
  logic [23:0]        ramp;
  logic [15:0]        released;
  logic               ramping;

  // chirp
  assign ramping = !loop_hold && released >= 16'(RAMP_START);

  always_ff @(posedge in[3] or negedge in[1]) begin
    if (!in[1]) begin
      ramp     <= '0;
      released <= '0;
    end else if (!loop_hold) begin
      if (released != '1)
        released <= released + 1'b1;
      if (ramping)
        ramp <= ramp + 24'(RAMP);
    end
  end

  madrona_loop loop (
    .clk_ref       (in[3]),
    .clk_div       (in[2]),
    .rst_n         (in[1]),
    .tdc_bit       (in[0]),
    .word_integer  (5'(INTEGER)),
    .word_fraction (16'(FRACTION) + ramp[23:8]),
    .gain          (16'(GAIN)),
    .preset        (26'(PRESET)),
    .cancel_gain   (9'(CANCEL)),
    .dither_enable (1'(DITHER)),
    .band_select   (4'(BAND)),
    .step_select   (3'(PSTEP)),
    .load          (1'b0),
    .slope         (ramping ? 16'(SLOPE) : 16'sd0),
    .tap_mask      (8'h00),
    .tap_value     (8'h00),
    .tdc_clear     (1'b0),
    .slip_up       (1'b0),
    .slip_down     (1'b0),
    .ptap          (ptap),
    .dac_code      (dac_code),
    .mod           (mod),
    .cancel_code   (cancel_code),
    .dither        (dither),
    .tdc_rst       (tdc_rst),
    .overload_reset (),
    .loop_hold     (loop_hold),
    .band          (band),
    .pstep         (pstep),
    .phase_error   (phase_error),
    .accumulator_value (accumulator_value)
  );

  // the phase-domain divider reads the error on the reference's falling edge, as the cancellation
  // does, so it never changes while the divider output is high; a transistor run reads it unsampled
  logic signed [17:0] sampled_error;
  logic signed [17:0] shown_error;

  always_ff @(negedge in[3])
    sampled_error <= phase_error;

  assign shown_error = SAMPLED ? sampled_error : phase_error;

  // ngspice's icarus shim carries 32 bits a port and hangs on a wider one, so the 57 outputs
  // take two ports; nodes map across them in this order, most significant first, as one vector would
  assign out_high = {loop_hold, band, pstep, ptap, dac_code};
  assign out_low  = {mod, cancel_code, dither, tdc_rst, shown_error};
  assign out_accumulator = accumulator_value[25:10];

endmodule
