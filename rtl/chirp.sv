`timescale 1ps/1ps

module chirp (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               restart,
  input  logic [1:0]         mode,
  input  logic [15:0]        slope,
  input  logic [15:0]        ramp,
  input  logic signed [15:0] base_feed,
  input  logic               tdc_bit,
  input  logic [15:0]        gain,
  input  logic [25:0]        accumulator_value,
  output logic [25:0]        offset,
  output logic signed [15:0] feed,
  output logic               flyback,
  output logic [25:0]        flyback_preset,
  output logic               wide,
  output logic               blank,
  output logic               learning
);

  localparam logic [1:0] TRIANGLE = 2'd1;
  localparam logic [1:0] SAWTOOTH = 2'd2;
  localparam int WIDE_CYCLES  = 100;
  localparam int BLANK_CYCLES = 164;

  logic signed [15:0] segment_feed [8];
  logic [15:0]        ramp_slope;
  logic [15:0]        ramp_cycles;
  logic [16:0]        length;
  logic [16:0]        count;
  logic [13:0]        segment_length;
  logic [13:0]        segment_count;
  logic [2:0]         segment;
  logic [2:0]         position;
  logic               down;
  logic               ramping;
  logic [7:0]         window;
  logic signed [25:0] correction;
  logic signed [25:0] settling_correction;
  logic signed [25:0] bit_step;
  logic [3:0]         shift;
  logic [15:0]        nominal_length;
  logic signed [25:0] learned;
  logic signed [26:0] updated;
  logic [25:0]        start_value;
  logic               last_cycle;
  logic               last_in_segment;
  logic [15:0]        step;

  // learning ramp at half the slope and twice the length
  assign length         = learning ? {ramp_cycles, 1'b0} : {1'b0, ramp_cycles};
  assign segment_length = length[16:3];
  assign step           = learning ? ramp_slope >> 1 : ramp_slope;
  assign last_cycle     = count == length - 1'b1;
  assign last_in_segment = segment_count == segment_length - 1'b1 && segment != 3'd7;

  // a falling ramp meets the segments in reverse
  assign position = down ? ~segment : segment;

  // the correction over a segment is divided by a power of two between its length and twice that,
  // so each ramp takes half to all of the error
  assign nominal_length = ramp_cycles >> 3;

  always_comb begin
    shift = 4'd1;
    for (int i = 0; i < 13; i++)
      if (nominal_length >= (16'd1 << i))
        shift = 4'(i + 1);
  end

  assign bit_step = tdc_bit ? $signed({10'b0, gain}) : -$signed({10'b0, gain});
  assign learned  = (correction + bit_step) >>> shift;
  assign updated  = down ? 27'(segment_feed[position]) - 27'(learned)
                         : 27'(segment_feed[position]) + 27'(learned);

  always_comb begin
    feed = '0;
    if (ramping) begin
      if (learning)
        feed = segment_feed[position] >>> 1;
      else
        feed = segment_feed[position];
      if (down)
        feed = -feed;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 8; i++)
        segment_feed[i] <= '0;
      ramp_slope          <= '0;
      ramp_cycles         <= '0;
      count               <= '0;
      segment_count       <= '0;
      segment             <= '0;
      down                <= 1'b0;
      ramping             <= 1'b0;
      learning            <= 1'b0;
      offset              <= '0;
      window              <= '0;
      correction          <= '0;
      settling_correction <= '0;
      start_value         <= '0;
      flyback             <= 1'b0;
      flyback_preset      <= '0;
    end else if (!run || restart) begin
      for (int i = 0; i < 8; i++)
        segment_feed[i] <= base_feed;
      ramp_slope          <= slope;
      ramp_cycles         <= ramp;
      count               <= '0;
      segment_count       <= '0;
      segment             <= '0;
      down                <= 1'b0;
      ramping             <= run && (mode == TRIANGLE || mode == SAWTOOTH) && ramp[15:3] != 0;
      learning            <= run && mode == SAWTOOTH;
      offset              <= '0;
      window              <= '0;
      correction          <= '0;
      settling_correction <= '0;
      start_value         <= accumulator_value;
      flyback             <= 1'b0;
    end else if (ramping) begin
      flyback <= 1'b0;
      if (window != 0)
        window <= window - 1'b1;

      // word offset
      if (down)
        offset <= offset - 26'(step);
      else
        offset <= offset + 26'(step);

      // corrections, outside the settling after a flyback
      if (window > 8'(BLANK_CYCLES - WIDE_CYCLES)) begin
        settling_correction <= settling_correction + bit_step;
      end else if (window == 8'(BLANK_CYCLES - WIDE_CYCLES)) begin
        start_value         <= 26'($signed({1'b0, start_value}) + settling_correction);
        settling_correction <= '0;
      end

      // segments
      if (last_in_segment || last_cycle) begin
        if (window <= 8'(BLANK_CYCLES - WIDE_CYCLES))
          segment_feed[position] <= updated > 27'sd32767 ? 16'sd32767
                                  : (updated < -27'sd32768 ? -16'sd32768 : updated[15:0]);
        correction    <= '0;
        segment_count <= '0;
        segment       <= segment + (last_cycle ? 3'd0 : 3'd1);
      end else begin
        if (window <= 8'(BLANK_CYCLES - WIDE_CYCLES))
          correction <= correction + bit_step;
        segment_count <= segment_count + 1'b1;
      end

      // ramp end, a turnaround or a flyback
      if (last_cycle) begin
        count       <= '0;
        segment     <= '0;
        ramp_slope  <= slope;
        ramp_cycles <= ramp;
        if (mode == SAWTOOTH) begin
          offset         <= '0;
          flyback        <= 1'b1;
          flyback_preset <= start_value;
          learning       <= 1'b0;
          window         <= 8'(BLANK_CYCLES);
        end else begin
          down <= ~down;
        end
      end else begin
        count <= count + 1'b1;
      end
    end
  end

  assign wide  = window > 8'(BLANK_CYCLES - WIDE_CYCLES);
  assign blank = window != 0;

endmodule
