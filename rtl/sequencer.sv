`timescale 1ps/1ps

module sequencer (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               commit,
  input  logic [20:0]        start_word,
  input  logic [1:0]         mode,
  input  logic [15:0]        slope,
  input  logic [15:0]        ramp,
  input  logic               tdc_bit,
  input  logic [9:0]         edge_count,
  input  logic [25:0]        accumulator_value,
  input  logic [25:0]        chirp_offset,
  input  logic               flyback,
  input  logic [25:0]        flyback_preset,
  input  logic               wide,
  input  logic               blank,
  input  logic               overload,
  output logic [3:0]         state,
  output logic [3:0]         band,
  output logic [2:0]         step,
  output logic [15:0]        gain,
  output logic [15:0]        integral_gain,
  output logic               load,
  output logic [25:0]        preset,
  output logic [7:0]         tap_mask,
  output logic [7:0]         tap_value,
  output logic               tdc_clear,
  output logic [20:0]        word_target,
  output logic               crossing_open,
  output logic               replica_enable,
  output logic               replica_faster,
  output logic               replica_slower,
  output logic               lms_load,
  output logic               lms_enable,
  output logic               lms_train,
  output logic               chirp_run,
  output logic               chirp_restart,
  output logic signed [15:0] base_feed,
  output logic               lock,
  output logic               lol,
  output logic               cal_fail,
  output logic [15:0]        tuning_gain,
  output logic [15:0]        proportional,
  output logic [9:0]         count_low,
  output logic [9:0]         count_high,
  output logic [11:0]        acquire_cycles,
  output logic [2:0]         trimmed_step,
  output logic [1:0]         run_mode,
  output logic [15:0]        run_slope,
  output logic [15:0]        run_ramp,
  output logic               slip_up,
  output logic               slip_down
);

  localparam logic [3:0] IDLE       = 4'd0;
  localparam logic [3:0] START      = 4'd1;
  localparam logic [3:0] SEARCH     = 4'd2;
  localparam logic [3:0] ACQUIRE    = 4'd3;
  localparam logic [3:0] FRACTIONAL = 4'd4;
  localparam logic [3:0] TRIM       = 4'd5;
  localparam logic [3:0] LOCKED     = 4'd6;
  localparam logic [3:0] FAIL       = 4'd7;

  localparam logic [1:0] CW = 2'd0;
  localparam logic [1:0] SAWTOOTH = 2'd2;

  localparam int START_CYCLES   = 100;
  localparam int SETTLE_CYCLES  = 16;
  localparam int COUNT_CYCLES   = 280;
  localparam int ACQUIRE_CYCLES = 128;
  localparam int ACQUIRE_LIMIT  = 3000;
  // the sweep crosses the detector's range of 28 periods either side in 112 cycles at most, and sees the
  // crossing 10 to 14 cycles late, which is three of its periods
  localparam int ALIGN_START    = 16;
  localparam int ALIGN_LIMIT    = 200;
  localparam logic [3:0] ALIGN_BACK = 4'd3;
  localparam int TRAIN_CYCLES   = 128;
  // each trim window settles 192 cycles, the first 96 of them wide, and is then read over 128
  localparam int TRIM_WIDE      = 96;
  localparam int TRIM_SETTLE    = 192;
  localparam int TRIM_WINDOW    = 128;
  localparam int STEP_WINDOW    = 32;
  localparam int STEP_CYCLES    = 48;
  localparam logic [2:0]  TRIM_STEP     = 3'd4;
  // 4 MHz and 10 MHz in word LSBs of 1526 Hz
  localparam logic [25:0] TUNING_STEP   = 26'd2621;
  localparam logic [25:0] REPLICA_STEP  = 26'd6554;
  localparam logic [25:0] MIDDLE_CODE   = 26'd512 << 16;
  // the bottom and top 20 to 30 MHz of a band are nearly flat on the tuning varactor, so the search keeps
  // 40 MHz from either end
  localparam int MARGIN_COUNTS = 4;
  localparam logic [25:0] TOP_CODE      = 26'd1023 << 16;
  localparam logic [3:0]  MIDDLE_BAND   = 4'd8;
  // the bands step 18 to 30 MHz at code 0 over the corners. a step of 22.5 MHz, in sixteenths of a count,
  // predicts the best band or the one below it in the fits of every corner
  localparam logic [13:0] BAND_STEP     = 14'd36;
  // the tuning curve is steepest through its middle, 2.2 to 2.7 times its mean slope over the band in the fits of
  // every corner, while its bottom and top are flat. the middle's gain, in accumulator LSBs for 4 MHz for each
  // count across the band, is 4 MHz over 1023 codes taken at 2.3 times the mean slope
  localparam logic [25:0] MIDDLE_TUNING = 26'd11659709;

  // trim and search steps
  typedef enum logic [4:0] {
    SPAN, LIMITS, BAND_SET, BAND_COUNT, BAND_NEXT, TOP_SET, TOP_COUNT, TOP_CHECK, ESTIMATE, PROBE_COUNT,
    OFFSET, ACQUIRING, ALIGNING, STEP_MULTIPLY, TRAINING,
    BASE_MEASURE, TUNING_MULTIPLY, TUNING_MEASURE, TAPS_HIGH, TAPS_CORRECT, TUNING_CORRECT, SIZE,
    REPLICA_MULTIPLY, REPLICA_STEPS,
    FEED, RUNNING, RETUNE_SPAN, RETUNE_CHECK, RETUNE_MULTIPLY
  } phase_t;

  phase_t              phase;
  logic [15:0]         timer;
  logic                counted;
  logic [13:0]         predicted;
  logic                raised;
  logic                lowered;
  logic [9:0]          window_edges;
  logic signed [41:0]  middle_offset;
  logic [9:0]          count_first;
  logic [9:0]          counted_edges;
  logic [9:0]          low_limit;
  logic [9:0]          high_limit;
  logic [20:0]         base_word;
  logic [20:0]         end_word;
  logic [4:0]          acquire_integer;
  logic [25:0]         tuning_measured;
  logic [15:0]         kacc;
  logic [1:0]          aligned_blocks;
  logic [1:0]          steady_blocks;
  logic                align_found;
  logic                align_seen;
  logic                align_raise;
  logic [3:0]          align_left;
  logic                sweeping;
  logic                quiet;
  logic [33:0]         sum;
  logic [7:0]          ones;
  logic [7:0]          base_ones;
  logic [7:0]          tuning_ones;
  logic [25:0]         first_mean;
  logic [3:0]          size_index;
  logic signed [25:0]  two_taps;
  logic signed [25:0]  taps_difference;
  logic signed [10:0]  taps_scale;
  logic signed [25:0]  ones_excess;
  logic [15:0]         taps_sixteenths;
  logic [7:0]          forced_mask;
  logic [7:0]          forced_value;
  logic signed [31:0]  size_limit;
  logic signed [31:0]  weighted;
  logic signed [31:0]  path_eight;
  logic signed [31:0]  path_seven;
  logic signed [31:0]  path_six;
  logic signed [31:0]  path_five;
  logic signed [31:0]  best_path;
  logic signed [31:0]  best_weighted;
  logic [2:0]          best_step;
  logic [3:0]          best_live;
  logic signed [31:0]  centre_move;
  logic [1:0]          replica_step;
  logic [25:0]         replica_delta;
  logic                pending;
  logic                lost;
  logic [3:0]          clamp;
  logic                acquiring;
  logic                lms_on;
  logic [9:0]          retune_wait;
  logic [4:0]          slip_run;
  logic [2:0]          slip_wait;
  logic                slip_bit;
  logic                slipping;
  logic                slip_cause;
  logic                slip_known;
  logic                slip_reversed;
  logic                slip_back;
  logic [25:0]         slip_kick;
  logic [26:0]         kicked_up;
  logic [26:0]         kicked_down;
  logic                flyback_wide;
  logic [15:0]         gain_four;
  logic [15:0]         gain_sixteen;

  logic                multiply_start;
  logic signed [25:0]  multiplicand;
  logic [15:0]         multiplier;
  logic                multiply_busy;
  logic signed [41:0]  product;
  logic                divide_start;
  logic [25:0]         numerator;
  logic [9:0]          denominator;
  logic                divide_busy;
  logic [25:0]         quotient;

  logic                detect_clear;
  logic                block_done;
  logic                aligned;
  logic                steady;
  logic                window_done;
  logic                settled;

  logic [5:0]          window_count;
  logic [5:0]          window_ones;
  logic                window_down;

  logic [25:0]         mean;
  logic [24:0]         ten_start;
  logic [24:0]         ten_base;
  logic [9:0]          acquire_count;
  logic [9:0]          floor_count;
  logic                bottom_short;
  logic                top_short;
  logic [24:0]         ten_end;
  logic [20:0]         upper_word;
  logic [25:0]         chirp_word;
  logic [31:0]         kacc_wide;
  logic [31:0]         tuning_wide;
  logic [31:0]         gain_wide;
  logic [25:0]         step_delta;

  serial_multiply multiply (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (multiply_start),
    .multiplicand (multiplicand),
    .multiplier   (multiplier),
    .busy         (multiply_busy),
    .product      (product)
  );

  serial_divide divide (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .busy        (divide_busy),
    .quotient    (quotient)
  );

  lock_detect detector (
    .clk         (clk),
    .rst_n       (rst_n),
    .clear       (detect_clear),
    .tdc_bit     (tdc_bit),
    .overload    (overload),
    .block_done  (block_done),
    .aligned     (aligned),
    .steady      (steady),
    .window_done (window_done),
    .settled     (settled)
  );

  // counts are edges of the divider at 28 in 280 cycles, so one count is 10 MHz and equals ten times the word
  assign ten_start  = {start_word, 3'b0} + {2'b0, start_word, 1'b0};
  assign ten_base   = {base_word, 3'b0} + {2'b0, base_word, 1'b0};
  assign floor_count   = {2'b0, base_word[20:16], 3'b0} + {4'b0, base_word[20:16], 1'b0};
  assign acquire_count = {2'b0, acquire_integer, 3'b0} + {4'b0, acquire_integer, 1'b0};
  assign upper_word = (end_word > {acquire_integer, 16'b0}) ? end_word : {acquire_integer, 16'b0};
  assign ten_end    = {upper_word, 3'b0} + {2'b0, upper_word, 1'b0};
  assign mean       = sum[33:7];
  assign window_edges = edge_count - count_first;
  // a count is 2.5 times the 4 MHz of the gain
  assign middle_offset = $signed({16'b0, MIDDLE_CODE}) + (product <<< 1) + (product >>> 1);

  // the chosen band must reach 40 MHz below the start at its lowest code and 40 MHz above the end at its highest
  assign bottom_short = count_low > low_limit;
  assign top_short    = count_high < high_limit || count_high <= count_low;
  assign chirp_word = {5'b0, base_word} + (chirp_offset >> 8);

  // accumulator LSBs a word LSB, 1/128 for one, is 25/512 of the 4 MHz step, and the gain of
  // 5 kHz a cycle is 41/32768 of it
  assign tuning_wide = {6'b0, tuning_measured};
  assign kacc_wide   = ((tuning_wide << 4) + (tuning_wide << 3) + tuning_wide) >> 9;
  assign gain_wide   = ((tuning_wide << 5) + (tuning_wide << 3) + tuning_wide) >> 15;

  // two taps forced high raise the oscillator, so the accumulator settles lower than with them low
  assign taps_difference = $signed(first_mean - mean);

  // six taps run live in every trim window, and each of their ones beyond half moves the accumulator's
  // reading by half a tap. the two-tap reading is scaled by 1 + 3/128 of the windows' difference in ones
  assign taps_scale  = 11'sd128 + 11'sd3 * ($signed({3'b0, base_ones}) - $signed({3'b0, ones}));
  assign ones_excess = 26'sd3 * ($signed({18'b0, tuning_ones}) - $signed({18'b0, base_ones}));
  assign taps_sixteenths = two_taps[25] ? 16'd0 : |two_taps[24:20] ? 16'hffff : 16'(two_taps >>> 4);

  // the size code's step against code 4 in 32nds, from the oscillator bench's fits at tt, times the two-tap
  // reading. the shape differs by up to 12% at code 1 and 5% at code 7 at ss_hot and ff_cold
  always_comb begin
    case (size_index)
      4'd1:    weighted = (32'(two_taps) <<< 3) + 32'(two_taps);
      4'd2:    weighted = (32'(two_taps) <<< 4) + 32'(two_taps);
      4'd3:    weighted = (32'(two_taps) <<< 4) + (32'(two_taps) <<< 3) + 32'(two_taps);
      4'd5:    weighted = (32'(two_taps) <<< 5) + (32'(two_taps) <<< 3) - 32'(two_taps);
      4'd6:    weighted = (32'(two_taps) <<< 5) + (32'(two_taps) <<< 4) - (32'(two_taps) <<< 1);
      4'd7:    weighted = (32'(two_taps) <<< 5) + (32'(two_taps) <<< 4) + (32'(two_taps) <<< 2);
      default: weighted = 32'(two_taps) <<< 5;
    endcase
  end
  // the whole path with eight to five live taps, in 64ths of the two-tap reading at code 4
  assign path_eight = weighted <<< 3;
  assign path_seven = path_eight - weighted;
  assign path_six   = path_seven - weighted;
  assign path_five  = path_six - weighted;
  // the oldest taps are forced, one low with seven live, one high and one low with six, and one high and two
  // low with five
  assign forced_mask  = best_live == 4'd8 ? 8'b0000_0000 : best_live == 4'd7 ? 8'b1000_0000
                      : best_live == 4'd6 ? 8'b1100_0000 : 8'b1110_0000;
  assign forced_value = best_live == 4'd8 || best_live == 4'd7 ? 8'b0000_0000 : 8'b1000_0000;

  // step of the word into accumulator LSBs
  assign step_delta = 26'(product >>> 7);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      phase           <= SPAN;
      timer           <= '0;
      band            <= 4'd8;
      trimmed_step    <= TRIM_STEP;
      integral_gain   <= 16'd1024;
      load            <= 1'b1;
      preset          <= MIDDLE_CODE;
      tap_mask        <= 8'hff;
      tap_value       <= 8'b0101_0101;
      tdc_clear       <= 1'b1;
      base_word       <= {5'd28, 16'd0};
      word_target     <= {5'd28, 16'd0};
      end_word        <= '0;
      crossing_open   <= 1'b1;
      replica_enable  <= 1'b0;
      replica_faster  <= 1'b0;
      replica_slower  <= 1'b0;
      lms_load        <= 1'b0;
      lms_on          <= 1'b0;
      lms_train       <= 1'b0;
      chirp_run       <= 1'b0;
      chirp_restart   <= 1'b0;
      base_feed       <= '0;
      lock            <= 1'b0;
      lol             <= 1'b0;
      cal_fail        <= 1'b0;
      tuning_gain     <= '0;
      proportional    <= '0;
      tuning_measured <= '0;
      kacc            <= '0;
      count_low       <= '0;
      count_high      <= '0;
      counted         <= 1'b0;
      predicted       <= '0;
      raised          <= 1'b0;
      lowered         <= 1'b0;
      acquire_cycles  <= '0;
      count_first     <= '0;
      counted_edges   <= '0;
      low_limit       <= '0;
      high_limit      <= '0;
      acquire_integer <= 5'd28;
      aligned_blocks  <= '0;
      steady_blocks   <= '0;
      align_found     <= 1'b0;
      align_seen      <= 1'b0;
      align_raise     <= 1'b0;
      align_left      <= '0;
      quiet           <= 1'b1;
      first_mean      <= '0;
      base_ones       <= '0;
      tuning_ones     <= '0;
      best_path       <= '0;
      best_weighted   <= '0;
      best_step       <= TRIM_STEP;
      best_live       <= 4'd8;
      centre_move     <= '0;
      size_index      <= '0;
      two_taps        <= '0;
      size_limit      <= '0;
      replica_step    <= '0;
      replica_delta   <= '0;
      pending         <= 1'b0;
      clamp           <= '0;
      lost            <= 1'b0;
      run_mode        <= CW;
      run_slope       <= '0;
      run_ramp        <= '0;
      multiply_start  <= 1'b0;
      multiplicand    <= '0;
      multiplier      <= '0;
      divide_start    <= 1'b0;
      numerator       <= '0;
      denominator     <= '0;
      detect_clear    <= 1'b1;
      window_count    <= '0;
      window_down     <= 1'b0;
      slip_wait       <= '0;
      retune_wait     <= '0;
      slip_up         <= 1'b0;
      slip_down       <= 1'b0;
      slip_cause      <= 1'b0;
      slip_known      <= 1'b0;
      slip_reversed   <= 1'b0;
    end else begin
      multiply_start <= 1'b0;
      divide_start   <= 1'b0;
      chirp_restart  <= 1'b0;
      lms_load       <= 1'b0;
      replica_faster <= 1'b0;
      replica_slower <= 1'b0;
      detect_clear   <= 1'b0;
      load           <= 1'b0;
      timer          <= timer + 1'b1;
      if (commit)
        pending <= 1'b1;

      // ones in the 32 cycles after a word step, to refine the replica
      if (window_count != 0)
        window_count <= window_count - 1'b1;
      if (window_count == 6'd1) begin
        if ((window_ones > 6'd18) ^ window_down)
          replica_slower <= window_ones > 6'd18 || window_ones < 6'd14;
        else
          replica_faster <= window_ones > 6'd18 || window_ones < 6'd14;
      end

      if (!run) begin
        state          <= IDLE;
        phase          <= SPAN;
        timer          <= '0;
        load           <= 1'b1;
        preset         <= MIDDLE_CODE;
        tap_mask       <= 8'hff;
        tap_value      <= 8'b0101_0101;
        tdc_clear      <= 1'b1;
        word_target    <= {5'd28, 16'd0};
        crossing_open  <= 1'b1;
        replica_enable <= 1'b0;
        lms_on         <= 1'b0;
        lms_train      <= 1'b0;
        chirp_run      <= 1'b0;
        lock           <= 1'b0;
        lol            <= 1'b0;
        cal_fail       <= 1'b0;
        pending        <= 1'b0;
        detect_clear   <= 1'b1;
        clamp          <= '0;
        lost           <= 1'b0;
      end else if (clamp != 0) begin
        // loss of lock holds the tdc in reset for a few cycles before the band search
        clamp     <= clamp - 1'b1;
        tdc_clear <= 1'b1;
        if (clamp == 4'd1) begin
          state         <= SEARCH;
          phase         <= LIMITS;
          timer         <= '0;
          word_target   <= {5'd28, 16'd0};
          crossing_open <= 1'b1;
        end
      end else begin
        case (state)
          IDLE: begin
            load      <= 1'b1;
            tdc_clear <= 1'b1;
            state     <= START;
            phase     <= SPAN;
            timer     <= '0;
            pending   <= 1'b0;
          end

          // tdc held, while the ramp's end word is worked out
          START: begin
            load      <= 1'b1;
            tdc_clear <= 1'b1;
            case (phase)
              SPAN: begin
                base_word       <= start_word;
                run_mode        <= mode;
                run_slope       <= slope;
                run_ramp        <= ramp;
                acquire_integer <= start_word[20:16] + (start_word[15:0] != 0);
                multiplicand    <= 26'(slope);
                multiplier      <= mode == CW ? 16'd0 : ramp;
                multiply_start  <= 1'b1;
                phase           <= LIMITS;
              end
              default: begin
                if (!multiply_start && !multiply_busy && timer >= 16'(START_CYCLES)) begin
                  end_word      <= start_word + 21'(product >>> 8);
                  state         <= SEARCH;
                  phase         <= LIMITS;
                  timer         <= '0;
                end
              end
            endcase
          end

          // one count at the middle band predicts the band, whose end codes are then counted, and one count at
          // the middle code places the acquire's preset on the curve's middle slope
          SEARCH: begin
            tdc_clear <= 1'b1;
            load      <= 1'b1;
            case (phase)
              LIMITS: begin
                low_limit  <= 10'(ten_base >> 16) - 10'(MARGIN_COUNTS);
                high_limit <= 10'((ten_end + 25'hffff) >> 16) + 10'(MARGIN_COUNTS);
                band       <= MIDDLE_BAND;
                preset     <= '0;
                counted    <= 1'b0;
                raised     <= 1'b0;
                lowered    <= 1'b0;
                phase      <= BAND_COUNT;
                timer      <= '0;
              end
              BAND_COUNT: begin
                if (timer == 16'(SETTLE_CYCLES))
                  count_first <= edge_count;
                if (timer == 16'(SETTLE_CYCLES + COUNT_CYCLES)) begin
                  counted_edges <= edge_count - count_first;
                  phase         <= BAND_NEXT;
                end
              end
              BAND_NEXT: begin
                if (!counted) begin
                  predicted <= {counted_edges, 4'b0};
                  counted   <= 1'b1;
                  phase     <= BAND_SET;
                end else begin
                  count_low <= counted_edges;
                  phase     <= TOP_SET;
                end
              end
              // one band a cycle from the middle, to the highest whose predicted count is at or below the limit
              BAND_SET: begin
                if (band != 4'd0 && predicted + BAND_STEP <= {low_limit, 4'b0}) begin
                  band      <= band - 1'b1;
                  predicted <= predicted + BAND_STEP;
                end else if (band != 4'd15 && predicted > {low_limit, 4'b0}) begin
                  band      <= band + 1'b1;
                  predicted <= predicted - BAND_STEP;
                end else begin
                  preset <= '0;
                  phase  <= BAND_COUNT;
                  timer  <= '0;
                end
              end
              TOP_SET: begin
                preset <= TOP_CODE;
                phase  <= TOP_COUNT;
                timer  <= '0;
              end
              TOP_COUNT: begin
                if (timer == 16'(SETTLE_CYCLES))
                  count_first <= edge_count;
                if (timer == 16'(SETTLE_CYCLES + COUNT_CYCLES)) begin
                  count_high <= edge_count - count_first;
                  phase      <= TOP_CHECK;
                end
              end
              // a band that misses the start or the end moves the search one band toward it, and a band that misses
              // both, or a move back, fails
              TOP_CHECK: begin
                if (!bottom_short && !top_short) begin
                  phase <= ESTIMATE;
                  // acquire at the nearer integer when it lies 40 MHz or more above the band's bottom,
                  // which halves the fractional step
                  if (base_word[15:0] != 0 && !base_word[15] && floor_count >= count_low + 10'(MARGIN_COUNTS))
                    acquire_integer <= base_word[20:16];
                  else
                    acquire_integer <= base_word[20:16] + (base_word[15:0] != 0);
                end else if (bottom_short && !top_short && !raised && band != 4'd15) begin
                  band    <= band + 1'b1;
                  lowered <= 1'b1;
                  preset  <= '0;
                  phase   <= BAND_COUNT;
                  timer   <= '0;
                end else if (top_short && !bottom_short && !lowered && band != 4'd0) begin
                  band   <= band - 1'b1;
                  raised <= 1'b1;
                  preset <= '0;
                  phase  <= BAND_COUNT;
                  timer  <= '0;
                end else begin
                  cal_fail <= 1'b1;
                  state    <= FAIL;
                end
              end
              // the middle code is counted while the middle slope's gain is worked out. the linear interpolation
              // between the end counts lands on the flat bottom or top at some corners, up to 43 MHz off
              ESTIMATE: begin
                preset       <= MIDDLE_CODE;
                numerator    <= MIDDLE_TUNING;
                denominator  <= count_high - count_low;
                divide_start <= 1'b1;
                phase        <= PROBE_COUNT;
                timer        <= '0;
              end
              PROBE_COUNT: begin
                if (timer == 16'(SETTLE_CYCLES))
                  count_first <= edge_count;
                // the division ends long before the count
                if (timer == 16'(SETTLE_CYCLES + COUNT_CYCLES) && !divide_busy) begin
                  tuning_measured <= quotient;
                  multiplicand    <= window_edges > acquire_count ? -$signed(quotient) : $signed(quotient);
                  multiplier      <= window_edges > acquire_count ? 16'(window_edges - acquire_count)
                                                                  : 16'(acquire_count - window_edges);
                  multiply_start  <= 1'b1;
                  phase           <= OFFSET;
                end
              end
              OFFSET: begin
                if (!multiply_start && !multiply_busy) begin
                  if (middle_offset < 0)
                    preset <= '0;
                  else if (middle_offset > $signed({16'b0, TOP_CODE}))
                    preset <= TOP_CODE;
                  else
                    preset <= 26'(middle_offset);
                  phase <= ACQUIRING;
                  timer <= '0;
                end
              end
              // the tune filter settles at the preset before the tdc is released, because the step from the
              // middle code would otherwise wind up several periods of phase
              default: if (timer == 16'(SETTLE_CYCLES)) begin
                kacc           <= |kacc_wide[31:16] ? 16'hffff : kacc_wide[15:0];
                integral_gain  <= |gain_wide[31:16] ? 16'hffff : gain_wide[15:0];
                word_target    <= {acquire_integer, 16'b0};
                state          <= ACQUIRE;
                phase          <= ALIGNING;
                timer          <= '0;
                load           <= 1'b1;
                tdc_clear      <= 1'b0;
                align_found    <= 1'b0;
                align_seen     <= 1'b0;
                align_left     <= '0;
                detect_clear   <= 1'b1;
                aligned_blocks <= '0;
              end
            endcase
          end

          // the divider swept to the reference edge with the loop held, then integer n, wide, for 128 cycles
          // and until two blocks in a row are aligned
          ACQUIRE: begin
            tdc_clear <= 1'b0;
            // the divider edge has no fixed phase to the reference until the acquire aligns it
            crossing_open <= 1'b0;
            if (phase == ALIGNING) begin
              load <= 1'b1;
              if ((align_found && align_left == 0 && slip_wait == 0) || timer == 16'(ALIGN_LIMIT)) begin
                phase          <= ACQUIRING;
                timer          <= '0;
                tdc_clear      <= 1'b1;
                tap_mask       <= '0;
                detect_clear   <= 1'b1;
                aligned_blocks <= '0;
              end
            end else if (timer >= 16'(ACQUIRE_CYCLES) && aligned_blocks >= 2'd2) begin
              acquire_cycles <= 12'(timer);
              aligned_blocks <= '0;
              state          <= FRACTIONAL;
              phase          <= STEP_MULTIPLY;
              timer          <= '0;
              crossing_open  <= 1'b1;
              replica_enable <= 1'b1;
              multiplicand   <= $signed({5'b0, base_word}) - $signed({5'b0, acquire_integer, 16'b0});
              multiplier     <= kacc;
              multiply_start <= 1'b1;
            end else if (timer == 16'(ACQUIRE_LIMIT)) begin
              acquire_cycles <= 12'(timer);
              cal_fail       <= 1'b1;
              state          <= FAIL;
            end
          end

          // the fractional word with its preset, wide for a while, and the cancellation trained
          FRACTIONAL: begin
            tdc_clear <= 1'b0;
            case (phase)
              STEP_MULTIPLY: begin
                if (!multiply_start && !multiply_busy) begin
                  load         <= 1'b1;
                  preset       <= accumulator_value + step_delta;
                  word_target  <= base_word;
                  detect_clear <= 1'b1;
                  lms_load     <= 1'b1;
                  lms_on      <= 1'b1;
                  lms_train   <= 1'b1;
                  phase       <= TRAINING;
                  timer       <= '0;
                end
              end
              default: begin
                if (timer > 16'(TRAIN_CYCLES) && steady_blocks == 2'd2) begin
                  state <= TRIM;
                  phase <= BASE_MEASURE;
                  timer <= 16'(TRIM_SETTLE);
                end else if (timer == 16'(ACQUIRE_LIMIT)) begin
                  lost <= 1'b1;
                end
              end
            endcase
          end

          // tuning gain, proportional step, replica
          TRIM: begin
            case (phase)
              // the two newest taps are forced low through the base and tuning windows and high in the last.
              // the trim's first cycle, known by its taps not yet forced, sets the timer so that the base
              // window, which follows only the forcing of the taps, settles 64 cycles at the normal gain
              BASE_MEASURE: begin
                if (tap_mask != 8'b0000_0011) begin
                  tap_mask  <= 8'b0000_0011;
                  tap_value <= 8'b0000_0000;
                  timer     <= 16'(TRIM_SETTLE - 64);
                end else if (timer == 16'(TRIM_SETTLE + TRIM_WINDOW)) begin
                  first_mean     <= mean;
                  base_ones      <= ones;
                  multiplicand   <= TUNING_STEP;
                  multiplier     <= kacc;
                  multiply_start <= 1'b1;
                  phase          <= TUNING_MULTIPLY;
                end
              end
              TUNING_MULTIPLY: begin
                if (!multiply_start && !multiply_busy) begin
                  load        <= 1'b1;
                  preset      <= accumulator_value + step_delta;
                  word_target <= base_word + 21'(TUNING_STEP);
                  phase       <= TUNING_MEASURE;
                  timer       <= '0;
                end
              end
              TUNING_MEASURE: begin
                if (timer == 16'(TRIM_SETTLE + TRIM_WINDOW)) begin
                  tuning_measured <= mean - first_mean;
                  tuning_ones     <= ones;
                  load            <= 1'b1;
                  preset          <= accumulator_value - (mean - first_mean);
                  word_target     <= base_word;
                  tap_value       <= 8'b0000_0011;
                  phase           <= TAPS_HIGH;
                  timer           <= '0;
                end
              end
              TAPS_HIGH: begin
                if (timer == 16'(TRIM_SETTLE + TRIM_WINDOW)) begin
                  multiplicand   <= taps_difference;
                  multiplier     <= taps_scale < 0 ? 16'd0 : 16'(taps_scale);
                  multiply_start <= 1'b1;
                  phase          <= TAPS_CORRECT;
                end
              end
              TAPS_CORRECT: begin
                if (!multiply_start && !multiply_busy) begin
                  two_taps <= 26'(product >>> 7);
                  phase    <= TUNING_CORRECT;
                  timer    <= '0;
                end
              end
              // the tuning reading gains 3/128 of the two-tap reading for each one more than the base window
              TUNING_CORRECT: begin
                if (timer == 16'd0) begin
                  multiplicand   <= ones_excess;
                  multiplier     <= taps_sixteenths;
                  multiply_start <= 1'b1;
                end else if (!multiply_start && !multiply_busy) begin
                  tuning_measured <= tuning_measured + 26'(product >>> 3);
                  size_index      <= '0;
                  phase           <= SIZE;
                end
              end
              // the largest path of codes 1 to 7 and five to eight live taps at or below the limit, or code 1
              // with five live taps when none is, and the integral gain a cycle at 0.0026 of the chosen path
              SIZE: begin
                size_index <= size_index + 1'b1;
                if (size_index == 4'd0) begin
                  proportional  <= 16'(two_taps >>> 5);
                  tuning_gain   <= 16'(tuning_measured >> 5);
                  kacc          <= |kacc_wide[31:16] ? 16'hffff : kacc_wide[15:0];
                  // the limit is 27.625 tuning readings, a whole path of 0.432 of the 4 MHz step or 1.73 MHz.
                  // the bandwidth grows about as the path to the power 1.9, so five live taps are offered at
                  // every code, which puts the choices at most 13% apart where the readings of every corner
                  // fall, and the limit sits where a path at it stays under 1.5 MHz and a path just short of
                  // the next choice over 0.8 MHz at every corner of the loop model
                  size_limit    <= (32'(tuning_measured) <<< 5) - (32'(tuning_measured) <<< 2)
                                 - (32'(tuning_measured) >>> 1) + (32'(tuning_measured) >>> 3);
                  best_step     <= 3'd1;
                  best_live     <= 4'd5;
                  best_weighted <= (32'(two_taps) <<< 3) + 32'(two_taps);
                  best_path     <= (32'(two_taps) <<< 5) + (32'(two_taps) <<< 3) + (32'(two_taps) <<< 2)
                                 + 32'(two_taps);
                end else if (size_index != 4'd8) begin
                  if (path_eight <= size_limit && path_eight > best_path) begin
                    best_path <= path_eight;
                    best_live <= 4'd8;
                  end else if (path_seven <= size_limit && path_seven > best_path) begin
                    best_path <= path_seven;
                    best_live <= 4'd7;
                  end else if (path_six <= size_limit && path_six > best_path) begin
                    best_path <= path_six;
                    best_live <= 4'd6;
                  end else if (path_five <= size_limit && path_five > best_path) begin
                    best_path <= path_five;
                    best_live <= 4'd5;
                  end
                  if ((path_eight <= size_limit && path_eight > best_path)
                      || (path_seven <= size_limit && path_seven > best_path)
                      || (path_six <= size_limit && path_six > best_path)
                      || (path_five <= size_limit && path_five > best_path)) begin
                    best_step     <= size_index[2:0];
                    best_weighted <= weighted;
                  end
                end else begin
                  integral_gain <= best_path[31] ? 16'd0
                                 : 16'((best_path >>> 15) + (best_path >>> 17) + (best_path >>> 19));
                  // the path's centre moves from two taps of code 4, or two and a half with the two taps high,
                  // to the chosen code's, three and a half taps with seven or five live and four otherwise, which
                  // the last preset takes up
                  centre_move   <= (best_live == 4'd7 || best_live == 4'd5
                                    ? (((best_weighted <<< 3) - best_weighted) >>> 7) : (best_weighted >>> 4))
                                 - (32'(two_taps) <<< 1) - (run_mode == SAWTOOTH ? 32'd0 : 32'(two_taps >>> 1));
                  if (run_mode == SAWTOOTH) begin
                    // the replica's steps run only before a sawtooth's first ramp, every tap live at code 4
                    load           <= 1'b1;
                    preset         <= accumulator_value + 26'(two_taps >>> 1);
                    tap_mask       <= '0;
                    multiplicand   <= REPLICA_STEP;
                    multiplier     <= kacc;
                    multiply_start <= 1'b1;
                    replica_step   <= '0;
                    phase          <= REPLICA_MULTIPLY;
                  end else begin
                    replica_step <= 2'd3;
                    phase        <= REPLICA_STEPS;
                    timer        <= 16'(STEP_CYCLES);
                  end
                end
              end
              REPLICA_MULTIPLY: begin
                if (!multiply_start && !multiply_busy) begin
                  replica_delta <= step_delta;
                  phase         <= REPLICA_STEPS;
                  timer         <= '0;
                end
              end
              // up, down and up by 10 MHz, each refining the replica, then back
              REPLICA_STEPS: begin
                if (timer == 16'd0) begin
                  load   <= 1'b1;
                  if (replica_step[0]) begin
                    preset      <= accumulator_value - replica_delta;
                    word_target <= base_word;
                  end else begin
                    preset      <= accumulator_value + replica_delta;
                    word_target <= base_word + 21'(REPLICA_STEP);
                  end
                  if (replica_step != 2'd3) begin
                    window_count <= 6'(STEP_WINDOW + 1);
                    window_down  <= replica_step[0];
                  end
                end
                if (timer == 16'(STEP_CYCLES)) begin
                  timer        <= '0;
                  replica_step <= replica_step + 1'b1;
                  if (replica_step == 2'd3) begin
                    load           <= 1'b1;
                    preset         <= 26'($signed({1'b0, accumulator_value}) - centre_move);
                    trimmed_step   <= best_step;
                    tap_mask       <= forced_mask;
                    tap_value      <= forced_value;
                    multiplicand   <= 26'(run_slope);
                    multiplier     <= kacc;
                    multiply_start <= 1'b1;
                    state          <= LOCKED;
                    phase          <= FEED;
                    detect_clear   <= 1'b1;
                  end
                end
              end
              default: ;
            endcase
          end

          LOCKED: begin
            case (phase)
              // slope fed forward, 1/32768 of slope times kacc
              FEED: begin
                if (!multiply_start && !multiply_busy) begin
                  base_feed     <= 16'(product >>> 15);
                  chirp_run     <= 1'b1;
                  chirp_restart <= 1'b1;
                  phase         <= RUNNING;
                end
              end
              RUNNING: begin
                if (window_done && settled && !blank)
                  lock <= 1'b1;
                if (lock)
                  lol <= 1'b0;
                if (flyback) begin
                  load         <= 1'b1;
                  preset       <= flyback_preset;
                  window_count <= 6'(STEP_WINDOW + 1);
                  window_down  <= 1'b1;
                end
                // the first blocks after the trim may still carry its last step, so a block beyond the limit
                // counts once locked or after 10 us, and a loop that never settles counts after 40 us
                if ((block_done && !aligned && !blank && retune_wait == 0 && (lock || timer > 16'd1000))
                    || (!lock && timer == 16'd4000))
                  lost <= 1'b1;
                else if (pending && !flyback) begin
                  pending        <= 1'b0;
                  multiplicand   <= 26'(slope);
                  multiplier     <= mode == CW ? 16'd0 : ramp;
                  multiply_start <= 1'b1;
                  phase          <= RETUNE_SPAN;
                end
              end
              // a new mode that the band holds starts at once with a preset, otherwise the band search reruns
              RETUNE_SPAN: begin
                if (!multiply_start && !multiply_busy) begin
                  end_word        <= start_word + 21'(product >>> 8);
                  acquire_integer <= start_word[20:16] + (start_word[15:0] != 0);
                  phase           <= RETUNE_CHECK;
                end
              end
              RETUNE_CHECK: begin
                if (10'(ten_start >> 16) - 10'(MARGIN_COUNTS) < count_low
                    || 10'((ten_end + 25'hffff) >> 16) + 10'(MARGIN_COUNTS) > count_high) begin
                  lost <= 1'b1;
                end else begin
                  multiplicand   <= $signed({5'b0, start_word}) - $signed(chirp_word);
                  multiplier     <= kacc;
                  multiply_start <= 1'b1;
                  phase          <= RETUNE_MULTIPLY;
                end
              end
              RETUNE_MULTIPLY: begin
                if (!multiply_start && !multiply_busy) begin
                  load          <= 1'b1;
                  preset        <= accumulator_value + step_delta;
                  base_word     <= start_word;
                  word_target   <= start_word;
                  run_mode      <= mode;
                  run_slope     <= slope;
                  run_ramp      <= ramp;
                  chirp_run     <= 1'b0;
                  multiplicand  <= 26'(slope);
                  multiplier    <= kacc;
                  multiply_start <= 1'b1;
                  retune_wait   <= 10'd1000;
                  phase         <= FEED;
                end
              end
              default: ;
            endcase
          end

          default: begin
            // calibration failed, the loop stays held until run is cleared
            cal_fail  <= 1'b1;
            tdc_clear <= 1'b1;
            load      <= 1'b1;
            chirp_run <= 1'b0;
          end
        endcase

        if (state == LOCKED && phase == RUNNING)
          word_target <= chirp_word[20:0];

        // a new mode's word step settles wide, with loss of lock blanked, for 10 us
        if (retune_wait != 0 && phase != RETUNE_MULTIPLY)
          retune_wait <= retune_wait - 1'b1;

        // while acquiring and after the fractional step, the divider is moved by one oscillator period
        // against a run of 16 equal bits, which stands in for a restart of the divider. a shorter run
        // would hold the phase at the cost of the bit's mean, which the accumulator needs to pull the
        // frequency in. the tdc is cleared once the move has reached the detector, because its
        // saturated integrators would hold the old sign for ten cycles
        slip_up   <= 1'b0;
        slip_down <= 1'b0;
        if (slip_wait != 0)
          slip_wait <= slip_wait - 1'b1;
        if (slipping && slip_wait == 3'd5)
          tdc_clear <= 1'b1;
        // the sweep moves the divider one period every four cycles toward the reference edge, with the loop
        // held, until the bit turns from a run of its first sign to a run of three of the other, where the
        // divider edge has crossed the reference edge. the detector leaves its hold on the nearer reference
        // edge and does not wrap while it runs, so the sign of the last run of four before the sweep gives the
        // direction. an overload reset gives single bits of the other sign, which both runs ignore. the
        // crossing is seen some cycles late, so the sweep steps back
        if (sweeping && timer <= 16'(ALIGN_START) && slip_run >= 5'd4)
          align_raise <= !slip_bit;
        if (sweeping && timer > 16'(ALIGN_START) && tdc_bit != align_raise && slip_run >= 5'd4)
          align_seen <= 1'b1;
        if (sweeping && !align_found && timer > 16'(ALIGN_START)) begin
          if (align_seen && tdc_bit == align_raise && slip_bit == align_raise && slip_run == 5'd2) begin
            align_found <= 1'b1;
            align_left  <= ALIGN_BACK;
            slip_wait   <= 3'd3;
          end else if (timer[1:0] == 2'd0) begin
            slip_up   <= align_raise;
            slip_down <= !align_raise;
          end
        end else if (sweeping && align_left != 0 && slip_wait == 0) begin
          slip_up    <= !align_raise;
          slip_down  <= align_raise;
          align_left <= align_left - 1'b1;
          slip_wait  <= align_left == 4'd1 ? 3'd7 : 3'd3;
        end
        if (slipping && slip_run == 5'd16 && slip_wait == 0) begin
          slip_wait <= 3'd7;
          // a run the same way as the last slip's is taken as drift, so the accumulator also steps about
          // 1 MHz against it. a run the other way means that the phase sits near half a period, where a move
          // only throws it to the other side, so the tdc is cleared without a move or a step, the next run
          // moves the divider whichever way it goes, and the acquire pulls the phase in with size code 7
          // and four times the gain
          if (slip_back) begin
            slip_known    <= 1'b0;
            slip_reversed <= 1'b1;
          end else begin
            slip_up    <= !tdc_bit;
            slip_down  <= tdc_bit;
            slip_cause <= tdc_bit;
            slip_known <= 1'b1;
            load       <= 1'b1;
            preset     <= tdc_bit ? (kicked_up[26] ? '1 : kicked_up[25:0]) : (kicked_down[26] ? '0 : kicked_down[25:0]);
          end
          aligned_blocks <= '0;
          steady_blocks  <= '0;
        end else if (detect_clear) begin
          steady_blocks <= '0;
          slip_known    <= 1'b0;
          slip_reversed <= 1'b0;
        end else if (block_done && (state == ACQUIRE || state == FRACTIONAL)) begin
          // whole blocks aligned with no move of the divider
          if (aligned)
            aligned_blocks <= aligned_blocks == 2'd3 ? 2'd3 : aligned_blocks + 1'b1;
          else
            aligned_blocks <= '0;
          // whole blocks within 0.25 of bit mean, with no overload reset and no move of the divider
          if (steady && quiet)
            steady_blocks <= steady_blocks == 2'd2 ? 2'd2 : steady_blocks + 1'b1;
          else
            steady_blocks <= '0;
        end

        // overload reset within the block
        if (block_done || detect_clear)
          quiet <= !overload;
        else if (overload)
          quiet <= 1'b0;
      end

      // loss of lock
      if (lost) begin
        lost           <= 1'b0;
        lol            <= 1'b1;
        lock           <= 1'b0;
        clamp          <= 4'd4;
        chirp_run      <= 1'b0;
        lms_train      <= 1'b0;
        replica_enable <= 1'b0;
        tap_mask       <= 8'hff;
        tap_value      <= 8'b0101_0101;
        trimmed_step   <= TRIM_STEP;
      end
    end
  end

  // a run the other way than the last slip's, and the step of five word steps of 1/128, 640 word LSBs or
  // 0.98 MHz, in accumulator LSBs
  assign slip_back   = slip_known && slip_cause != tdc_bit;
  assign slip_kick   = ({10'b0, kacc} << 2) + {10'b0, kacc};
  assign kicked_up   = {1'b0, accumulator_value} + {1'b0, slip_kick};
  assign kicked_down = {1'b0, accumulator_value} - {1'b0, slip_kick};

  // the divider moves only in the first 256 cycles after the fractional step, since later runs of
  // equal bits come from the loop's own settling, which a move would only disturb
  assign sweeping = state == ACQUIRE && phase == ALIGNING;
  assign slipping = (state == ACQUIRE && phase != ALIGNING)
                  || (state == FRACTIONAL && phase == TRAINING && timer < 16'd256);

  // the lms holds unless the last block's bit mean was within 0.25, because in a transient the loop's
  // own answer dominates the bit
  assign lms_enable = lms_on && steady;

  // run of equal bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip_bit <= 1'b0;
      slip_run <= '0;
    end else begin
      slip_bit <= tdc_bit;
      if (tdc_bit != slip_bit)
        slip_run <= 5'd1;
      else if (slip_run != 5'd16)
        slip_run <= slip_run + 1'b1;
    end
  end

  // ones after a step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      window_ones <= '0;
    else if (window_count == 6'(STEP_WINDOW + 1))
      window_ones <= '0;
    else if (window_count != 0)
      window_ones <= window_ones + tdc_bit;
  end

  // wide through the acquire and the fractional step, and through the trim's settling, so that the
  // accumulator takes up each step within its window
  assign acquiring = state == ACQUIRE || state == FRACTIONAL || (state == LOCKED && retune_wait != 0)
                   || (state == TRIM && timer < 16'(TRIM_WIDE));

  // the sampled loop model peaks strongly at size code 7 and at sixteen times the gain, so wide mode
  // keeps the size code of the trim's measurement and takes four times the gain
  assign gain_four    = |integral_gain[15:14] ? 16'hffff : {integral_gain[13:0], 2'b0};
  assign flyback_wide = wide && state == LOCKED;
  // sixteen times in the acquire only, through a run of 16 equal bits and until a block is aligned, when
  // the oscillator is far off
  assign gain_sixteen = |integral_gain[15:12] ? 16'hffff : {integral_gain[11:0], 4'b0};
  assign gain = (state == ACQUIRE && !slip_reversed && (slip_run == 5'd16 || !aligned)) ? gain_sixteen
              : ((acquiring || flyback_wide) ? gain_four : integral_gain);
  assign step = (state == ACQUIRE && slip_reversed) ? 3'd7 : (acquiring || flyback_wide) ? TRIM_STEP : trimmed_step;

  // accumulator mean and the bit's ones over the last 128 cycles of each trim measurement
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum  <= '0;
      ones <= '0;
    end else if (timer == 16'(TRIM_SETTLE)) begin
      sum  <= 34'(accumulator_value);
      ones <= 8'(tdc_bit);
    end else if (timer > 16'(TRIM_SETTLE) && timer < 16'(TRIM_SETTLE + TRIM_WINDOW)) begin
      sum  <= sum + 34'(accumulator_value);
      ones <= ones + 8'(tdc_bit);
    end
  end

endmodule
