`timescale 1ps/1ps

module madrona_ctrl #(
  parameter int PRESET_DELAY = 1
) (
  input  logic        clk_ref,
  input  logic        clk_div,
  input  logic        rst_n,
  input  logic        tdc_bit,
  input  logic        reg_write,
  input  logic [4:0]  reg_address,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0]  band,
  output logic [2:0]  pstep,
  output logic [7:0]  ptap,
  output logic [9:0]  dac_code,
  output logic [3:0]  mod,
  output logic [6:0]  cancel_code,
  output logic        dither,
  output logic        tdc_rst,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  // register addresses
  localparam logic [4:0] CONTROL        = 5'h00;
  localparam logic [4:0] START_INTEGER  = 5'h01;
  localparam logic [4:0] START_FRACTION = 5'h02;
  localparam logic [4:0] SLOPE          = 5'h03;
  localparam logic [4:0] RAMP           = 5'h04;
  localparam logic [4:0] CANCEL_START   = 5'h05;
  localparam logic [4:0] MODE           = 5'h06;
  localparam logic [4:0] STATUS         = 5'h10;
  localparam logic [4:0] BAND           = 5'h11;
  localparam logic [4:0] STEP           = 5'h12;
  localparam logic [4:0] INTEGRAL_GAIN  = 5'h13;
  localparam logic [4:0] CANCEL_GAIN    = 5'h14;
  localparam logic [4:0] TUNING_GAIN    = 5'h15;
  localparam logic [4:0] PROPORTIONAL   = 5'h16;
  localparam logic [4:0] ACCUMULATOR    = 5'h17;
  localparam logic [4:0] REPLICA        = 5'h18;
  localparam logic [4:0] COUNT_LOW      = 5'h19;
  localparam logic [4:0] COUNT_HIGH     = 5'h1a;
  localparam logic [4:0] WORD_INTEGER   = 5'h1b;
  localparam logic [4:0] WORD_FRACTION  = 5'h1c;
  localparam logic [4:0] ACQUIRE_CYCLES = 5'h1d;

  logic [1:0]         reset_sync;
  logic               ctrl_rst_n;

  logic               run;
  logic               dither_enable;
  logic [4:0]         start_integer;
  logic [15:0]        start_fraction;
  logic [15:0]        slope;
  logic [15:0]        ramp;
  logic [8:0]         cancel_start;
  logic [1:0]         mode;
  logic               commit;

  logic [3:0]         state;
  logic [3:0]         band_select;
  logic [2:0]         step_select;
  logic [15:0]        gain;
  logic [15:0]        integral_gain;
  logic               load;
  logic [25:0]        preset;
  logic [7:0]         tap_mask;
  logic [7:0]         tap_value;
  logic               tdc_clear;
  logic [20:0]        word_target;
  logic               crossing_open;
  logic               crossing_late;
  logic               replica_enable;
  logic               replica_faster;
  logic               replica_slower;
  logic               lms_load;
  logic               lms_enable;
  logic               lms_train;
  logic               chirp_run;
  logic               chirp_restart;
  logic signed [15:0] base_feed;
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
  logic               overload_reset;

  logic [9:0]         edge_count;
  logic [25:0]        accumulator_value;
  logic [25:0]        chirp_offset;
  logic signed [15:0] feed;
  logic               flyback;
  logic [25:0]        flyback_preset;
  logic               wide;
  logic               blank;
  logic               learning;
  logic [5:0]         alpha;
  logic [20:0]        replica_word;
  logic [20:0]        word;
  logic [4:0]         word_integer;
  logic [15:0]        word_fraction;
  logic [15:0]        accumulator_high;
  logic [8:0]         cancel_gain;
  // the loop's hold and modulator error serve its own benches, not this logic
  /* verilator lint_off UNUSEDSIGNAL */
  logic               loop_hold;
  logic signed [17:0] phase_error;
  /* verilator lint_on UNUSEDSIGNAL */

  // reset release
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ctrl_rst_n = reset_sync[1];

  // register writes
  // the registers take the chip's reset unsynchronized, so that a write on the first edge after the
  // release is kept. its data never differs from the reset value at that edge unless the port writes then
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      run            <= 1'b0;
      dither_enable  <= 1'b1;
      start_integer  <= 5'd27;
      start_fraction <= 16'h8000;
      slope          <= 16'd1678;
      ramp           <= 16'd10000;
      cancel_start   <= 9'd256;
      mode           <= '0;
      commit         <= 1'b0;
    end else begin
      commit <= reg_write && reg_address == MODE;
      if (reg_write) begin
        case (reg_address)
          CONTROL:        {dither_enable, run} <= reg_wdata[1:0];
          START_INTEGER:  start_integer <= reg_wdata[4:0];
          START_FRACTION: start_fraction <= reg_wdata;
          SLOPE:          slope <= reg_wdata;
          RAMP:           ramp <= reg_wdata;
          CANCEL_START:   cancel_start <= reg_wdata[8:0];
          MODE:           mode <= reg_wdata[1:0];
          default: ;
        endcase
      end
    end
  end

  // register reads
  assign accumulator_high = accumulator_value[25:10];
  assign word_integer     = word[20:16];
  assign word_fraction    = word[15:0];

  always_comb begin
    case (reg_address)
      CONTROL:        reg_rdata = {14'b0, dither_enable, run};
      START_INTEGER:  reg_rdata = {11'b0, start_integer};
      START_FRACTION: reg_rdata = start_fraction;
      SLOPE:          reg_rdata = slope;
      RAMP:           reg_rdata = ramp;
      CANCEL_START:   reg_rdata = {7'b0, cancel_start};
      MODE:           reg_rdata = {14'b0, mode};
      STATUS:         reg_rdata = {8'b0, state, learning, cal_fail, lol, lock};
      BAND:           reg_rdata = {12'b0, band_select};
      STEP:           reg_rdata = {13'b0, trimmed_step};
      INTEGRAL_GAIN:  reg_rdata = integral_gain;
      CANCEL_GAIN:    reg_rdata = {7'b0, cancel_gain};
      TUNING_GAIN:    reg_rdata = tuning_gain;
      PROPORTIONAL:   reg_rdata = proportional;
      ACCUMULATOR:    reg_rdata = accumulator_high;
      REPLICA:        reg_rdata = {10'b0, alpha};
      COUNT_LOW:      reg_rdata = {6'b0, count_low};
      COUNT_HIGH:     reg_rdata = {6'b0, count_high};
      WORD_INTEGER:   reg_rdata = {11'b0, word_integer};
      WORD_FRACTION:  reg_rdata = word_fraction;
      ACQUIRE_CYCLES: reg_rdata = {4'b0, acquire_cycles};
      default:        reg_rdata = '0;
    endcase
  end

  edge_counter counter (
    .clk_ref (clk_ref),
    .clk_div (clk_div),
    .rst_n   (rst_n),
    .count   (edge_count)
  );

  sequencer control (
    .clk               (clk_ref),
    .rst_n             (ctrl_rst_n),
    .run               (run),
    .commit            (commit),
    .start_word        ({start_integer, start_fraction}),
    .mode              (mode),
    .slope             (slope),
    .ramp              (ramp),
    .tdc_bit           (tdc_bit),
    .edge_count        (edge_count),
    .accumulator_value (accumulator_value),
    .chirp_offset      (chirp_offset),
    .flyback           (flyback),
    .flyback_preset    (flyback_preset),
    .wide              (wide),
    .blank             (blank),
    .overload          (overload_reset),
    .state             (state),
    .band              (band_select),
    .step              (step_select),
    .gain              (gain),
    .integral_gain     (integral_gain),
    .load              (load),
    .preset            (preset),
    .tap_mask          (tap_mask),
    .tap_value         (tap_value),
    .tdc_clear         (tdc_clear),
    .word_target       (word_target),
    .crossing_open     (crossing_open),
    .replica_enable    (replica_enable),
    .replica_faster    (replica_faster),
    .replica_slower    (replica_slower),
    .lms_load          (lms_load),
    .lms_enable        (lms_enable),
    .lms_train         (lms_train),
    .chirp_run         (chirp_run),
    .chirp_restart     (chirp_restart),
    .base_feed         (base_feed),
    .lock              (lock),
    .lol               (lol),
    .cal_fail          (cal_fail),
    .tuning_gain       (tuning_gain),
    .proportional      (proportional),
    .count_low         (count_low),
    .count_high        (count_high),
    .acquire_cycles    (acquire_cycles),
    .trimmed_step      (trimmed_step),
    .run_mode          (run_mode),
    .run_slope         (run_slope),
    .run_ramp          (run_ramp),
    .slip_up           (slip_up),
    .slip_down         (slip_down)
  );

  chirp generator (
    .clk               (clk_ref),
    .rst_n             (ctrl_rst_n),
    .run               (chirp_run),
    .restart           (chirp_restart),
    .mode              (run_mode),
    .slope             (run_slope),
    .ramp              (run_ramp),
    .base_feed         (base_feed),
    .tdc_bit           (tdc_bit),
    .gain              (gain),
    .accumulator_value (accumulator_value),
    .offset            (chirp_offset),
    .feed              (feed),
    .flyback           (flyback),
    .flyback_preset    (flyback_preset),
    .wide              (wide),
    .blank             (blank),
    .learning          (learning)
  );

  replica path (
    .clk    (clk_ref),
    .rst_n  (ctrl_rst_n),
    .enable (replica_enable),
    .target (word_target),
    .faster (replica_faster),
    .slower (replica_slower),
    .alpha  (alpha),
    .word   (replica_word)
  );

  // word crossing
  // the word crosses only while the loop is open or once the divider edge is aligned. the window
  // follows the word through the replica's register, so the acquire's word, set on the last cycle
  // before the window closes, still crosses. a move of the divider by one period goes to the loop
  // as a slip and not through the word
  always_ff @(posedge clk_ref or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n)
      crossing_late <= 1'b1;
    else
      crossing_late <= crossing_open;
  end

  always_ff @(posedge clk_ref or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n)
      word <= {5'd28, 16'd0};
    else if (crossing_late)
      word <= replica_word;
  end

  // the word reaches the divider's count about a cycle later than a preset reaches the oscillator, through
  // the crossing, the modulator and the divider, so the preset waits for it
  logic        load_late;
  logic [25:0] preset_late;

  if (PRESET_DELAY == 0) begin : preset_now
    assign load_late   = load;
    assign preset_late = preset;
  end else begin : preset_delayed
    logic [PRESET_DELAY-1:0] load_line;
    logic [25:0]             preset_line [PRESET_DELAY];

    always_ff @(posedge clk_ref or negedge ctrl_rst_n) begin
      if (!ctrl_rst_n) begin
        load_line <= '1;
        for (int i = 0; i < PRESET_DELAY; i++)
          preset_line[i] <= 26'd512 << 16;
      end else begin
        load_line[0]   <= load;
        preset_line[0] <= preset;
        for (int i = 1; i < PRESET_DELAY; i++) begin
          load_line[i]   <= load_line[i - 1];
          preset_line[i] <= preset_line[i - 1];
        end
      end
    end

    assign load_late   = load_line[PRESET_DELAY-1];
    assign preset_late = preset_line[PRESET_DELAY-1];
  end

  lms cancellation (
    .clk         (clk_ref),
    .rst_n       (ctrl_rst_n),
    .load        (lms_load),
    .start_gain  (cancel_start),
    .enable      (lms_enable),
    .train       (lms_train),
    .tdc_bit     (tdc_bit),
    .cancel_code (cancel_code),
    .gain        (cancel_gain)
  );

  madrona_loop loop (
    .clk_ref           (clk_ref),
    .clk_div           (clk_div),
    .rst_n             (rst_n),
    .tdc_bit           (tdc_bit),
    .word_integer      (word_integer),
    .word_fraction     (word_fraction),
    .gain              (gain),
    .preset            (preset_late),
    .cancel_gain       (cancel_gain),
    .dither_enable     (dither_enable),
    .band_select       (band_select),
    .step_select       (step_select),
    .load              (load_late),
    .slope             (feed),
    .tap_mask          (tap_mask),
    .tap_value         (tap_value),
    .tdc_clear         (tdc_clear),
    .slip_up           (slip_up),
    .slip_down         (slip_down),
    .ptap              (ptap),
    .dac_code          (dac_code),
    .mod               (mod),
    .cancel_code       (cancel_code),
    .dither            (dither),
    .tdc_rst           (tdc_rst),
    .overload_reset    (overload_reset),
    .loop_hold         (loop_hold),
    .band              (band),
    .pstep             (pstep),
    .phase_error       (phase_error),
    .accumulator_value (accumulator_value)
  );

endmodule
