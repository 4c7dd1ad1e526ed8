// Receiver slice logic

module rx_logic (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [15:0] data,
  input  logic        err_e,
  input  logic        err_o,

  output logic [62:0] tap1_t,
  output logic        tap2_s,
  output logic [14:0] tap2_t,
  output logic        tap3_s,
  output logic [14:0] tap3_t,
  output logic        tap4_s,
  output logic [14:0] tap4_t,
  output logic        tap5_s,
  output logic [14:0] tap5_t,
  output logic [5:0]  dlev,
  output logic [8:0]  trim_de,
  output logic [8:0]  trim_do,
  output logic [8:0]  trim_ee,
  output logic [8:0]  trim_eo,
  output logic        cal,

  output logic        busy,
  output logic        trained,
  output logic        failed,
  output logic [2:0]  fail_cause,

  input  logic        reg_we,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);

  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] CAL   = 3'd1;
  localparam logic [2:0] TRAIN = 3'd2;

  localparam logic [1:0] MODE_BYPASS = 2'd2;

  // Reset release synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_pipe <= '0;
    else
      reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // Capture every bit and both error bits on the rising edge, about 600 ps after either
  // deserialiser changes, so a word's two halves always arrive together
  logic [15:0] word;
  logic        word_err_e;
  logic        word_err_o;

  always_ff @(posedge clk) begin
    word       <= data;
    word_err_e <= err_e;
    word_err_o <= err_o;
  end

  // Registers
  logic        start;
  logic        prbs_clear;
  logic [1:0]  mode;
  logic [11:0] sub_window_words;
  logic [15:0] window_limit;
  logic [7:0]  settle_windows;
  logic [15:0] me_margin;
  logic [15:0] me_limit;
  logic [15:0] agree_limit;
  logic [5:0]  dlev_min;
  logic [15:0] min_ones;
  logic [3:0]  tap_shift;
  logic [3:0]  level_shift;
  logic [3:0]  track_shift;
  logic [7:0]  dither_delta;
  logic [7:0]  dither_words;
  logic [7:0]  settle_words;
  logic [15:0] cal_vote_words;

  logic [2:0]  state;
  logic        seq_busy;
  logic        seq_trained;
  logic        seq_failed;
  logic [2:0]  seq_fail_cause;
  logic        dither_positive;
  logic [15:0] windows_run;
  logic [31:0] freeze_words;
  logic [15:0] me_last;
  logic [15:0] me_least;
  logic [15:0] me_best;
  logic [15:0] ve_best;
  logic [15:0] agree_last;
  logic [15:0] agree_best;
  logic        prbs_locked;
  logic [15:0] prbs_errors;

  logic [5:0]        code_tap1;
  logic signed [4:0] code_tap2;
  logic signed [4:0] code_tap3;
  logic signed [4:0] code_tap4;
  logic signed [4:0] code_tap5;
  logic [5:0]        code_dlev;
  logic signed [8:0] cal_trim_de;
  logic signed [8:0] cal_trim_do;
  logic signed [8:0] cal_trim_ee;
  logic signed [8:0] cal_trim_eo;

  rx_regs registers (
    .clk               (clk),
    .reset_n           (reset_n),
    .reg_we            (reg_we),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_rdata         (reg_rdata),
    .start             (start),
    .prbs_clear        (prbs_clear),
    .mode              (mode),
    .sub_window_words  (sub_window_words),
    .window_limit      (window_limit),
    .settle_windows    (settle_windows),
    .me_margin         (me_margin),
    .me_limit          (me_limit),
    .agree_limit       (agree_limit),
    .dlev_min          (dlev_min),
    .min_ones          (min_ones),
    .tap_shift         (tap_shift),
    .level_shift       (level_shift),
    .track_shift       (track_shift),
    .dither_delta      (dither_delta),
    .dither_words      (dither_words),
    .settle_words      (settle_words),
    .cal_vote_words    (cal_vote_words),
    .state             (state),
    .busy              (seq_busy),
    .trained           (seq_trained),
    .failed            (seq_failed),
    .fail_cause        (seq_fail_cause),
    .dither_positive   (dither_positive),
    .tap1              (code_tap1),
    .tap2              (code_tap2),
    .tap3              (code_tap3),
    .tap4              (code_tap4),
    .tap5              (code_tap5),
    .dlev              (code_dlev),
    .trim_de           (cal_trim_de),
    .trim_do           (cal_trim_do),
    .trim_ee           (cal_trim_ee),
    .trim_eo           (cal_trim_eo),
    .windows_run       (windows_run),
    .freeze_words_low  (freeze_words[15:0]),
    .freeze_words_high (freeze_words[31:16]),
    .me_last           (me_last),
    .me_least          (me_least),
    .me_best           (me_best),
    .ve_best           (ve_best),
    .agree_last        (agree_last),
    .agree_best        (agree_best),
    .prbs_locked       (prbs_locked),
    .prbs_errors       (prbs_errors)
  );

  // Offset calibration
  logic cal_start;
  logic cal_enable;
  logic cal_done;
  logic cal_failed;

  offset_cal calibration (
    .clk          (clk),
    .reset_n      (reset_n),
    .start        (cal_start),
    .enable       (cal_enable),
    .word         (word),
    .err_e        (word_err_e),
    .err_o        (word_err_o),
    .vote_words   (cal_vote_words),
    .settle_words (settle_words),
    .trim_de      (cal_trim_de),
    .trim_do      (cal_trim_do),
    .trim_ee      (cal_trim_ee),
    .trim_eo      (cal_trim_eo),
    .done         (cal_done),
    .failed       (cal_failed)
  );

  // Sequencer and window figures
  logic              lms_clear;
  logic              lms_load;
  logic              lms_update;
  logic              tracking;
  logic [5:0]        best_tap1;
  logic signed [4:0] best_tap2;
  logic signed [4:0] best_tap3;
  logic signed [4:0] best_tap4;
  logic signed [4:0] best_tap5;
  logic [5:0]        best_dlev;

  train_seq sequencer (
    .clk              (clk),
    .reset_n          (reset_n),
    .start            (start),
    .mode             (mode),
    .decision         (word[15:14]),
    .first_bit        (word[0]),
    .err_e            (word_err_e),
    .err_o            (word_err_o),
    .cal_done         (cal_done),
    .cal_failed       (cal_failed),
    .cal_start        (cal_start),
    .cal_enable       (cal_enable),
    .tap1             (code_tap1),
    .tap2             (code_tap2),
    .tap3             (code_tap3),
    .tap4             (code_tap4),
    .tap5             (code_tap5),
    .dlev             (code_dlev),
    .lms_clear        (lms_clear),
    .lms_load         (lms_load),
    .lms_update       (lms_update),
    .tracking         (tracking),
    .best_tap1        (best_tap1),
    .best_tap2        (best_tap2),
    .best_tap3        (best_tap3),
    .best_tap4        (best_tap4),
    .best_tap5        (best_tap5),
    .best_dlev        (best_dlev),
    .sub_window_words (sub_window_words),
    .window_limit     (window_limit),
    .settle_windows   (settle_windows),
    .me_margin        (me_margin),
    .me_limit         (me_limit),
    .agree_limit      (agree_limit),
    .dlev_min         (dlev_min),
    .min_ones         (min_ones),
    .dither_delta     (dither_delta),
    .dither_words     (dither_words),
    .settle_words     (settle_words),
    .dither_positive  (dither_positive),
    .state            (state),
    .busy             (seq_busy),
    .trained          (seq_trained),
    .failed           (seq_failed),
    .fail_cause       (seq_fail_cause),
    .windows_run      (windows_run),
    .freeze_words     (freeze_words),
    .me_last          (me_last),
    .me_least         (me_least),
    .me_best          (me_best),
    .ve_best          (ve_best),
    .agree_last       (agree_last),
    .agree_best       (agree_best)
  );

  // LMS step sizes, divided further while tracking
  logic [3:0] extra_shift;
  logic [4:0] tap_shift_total;
  logic [4:0] level_shift_total;
  logic [3:0] tap_shift_used;
  logic [3:0] level_shift_used;

  // A shift of 0 would let the two samples of one word move a code twice
  assign extra_shift       = tracking ? track_shift : 4'd0;
  assign tap_shift_total   = 5'(tap_shift) + 5'(extra_shift);
  assign level_shift_total = 5'(level_shift) + 5'(extra_shift);
  assign tap_shift_used    = (tap_shift_total < 5'd1) ? 4'd1
                           : (tap_shift_total > 5'd15) ? 4'd15 : tap_shift_total[3:0];
  assign level_shift_used  = (level_shift_total < 5'd1) ? 4'd1
                           : (level_shift_total > 5'd15) ? 4'd15 : level_shift_total[3:0];

  lms_engine lms (
    .clk         (clk),
    .reset_n     (reset_n),
    .clear       (lms_clear),
    .load        (lms_load),
    .load_tap1   (best_tap1),
    .load_tap2   (best_tap2),
    .load_tap3   (best_tap3),
    .load_tap4   (best_tap4),
    .load_tap5   (best_tap5),
    .load_dlev   (best_dlev),
    .update      (lms_update),
    .word        (word[15:9]),
    .err_e       (word_err_e),
    .err_o       (word_err_o),
    .tap_shift   (tap_shift_used),
    .level_shift (level_shift_used),
    .tap1        (code_tap1),
    .tap2        (code_tap2),
    .tap3        (code_tap3),
    .tap4        (code_tap4),
    .tap5        (code_tap5),
    .dlev        (code_dlev)
  );

  // PRBS7 checker on every received word
  prbs7_chk prbs_checker (
    .clk     (clk),
    .reset_n (reset_n),
    .valid   (1'b1),
    .word    (word),
    .clear   (prbs_clear),
    .locked  (prbs_locked),
    .errors  (prbs_errors)
  );

  // Thermometer codes of the tap magnitudes
  logic [3:0]  magnitude [4];
  logic [62:0] thermometer1;
  logic [14:0] thermometer [4];

  assign magnitude[0] = code_tap2[4] ? 4'(-code_tap2) : 4'(code_tap2);
  assign magnitude[1] = code_tap3[4] ? 4'(-code_tap3) : 4'(code_tap3);
  assign magnitude[2] = code_tap4[4] ? 4'(-code_tap4) : 4'(code_tap4);
  assign magnitude[3] = code_tap5[4] ? 4'(-code_tap5) : 4'(code_tap5);

  for (genvar i = 0; i < 63; i++) begin : g_thermometer1
    assign thermometer1[i] = (code_tap1 > 6'(i));
  end

  for (genvar n = 0; n < 4; n++) begin : g_tap
    for (genvar i = 0; i < 15; i++) begin : g_thermometer
      assign thermometer[n][i] = (magnitude[n] > 4'(i));
    end
  end

  // Add the dither to the error slicer trims, with saturation
  logic signed [10:0] dither_step;
  logic signed [10:0] dithered_ee;
  logic signed [10:0] dithered_eo;
  logic [8:0]         trim_ee_dithered;
  logic [8:0]         trim_eo_dithered;

  assign dither_step      = dither_positive ? -11'(dither_delta) : 11'(dither_delta);
  assign dithered_ee      = 11'(cal_trim_ee) + dither_step;
  assign dithered_eo      = 11'(cal_trim_eo) + dither_step;
  assign trim_ee_dithered = (dithered_ee < -11'sd256) ? 9'h100
                          : (dithered_ee > 11'sd255) ? 9'h0ff : dithered_ee[8:0];
  assign trim_eo_dithered = (dithered_eo < -11'sd256) ? 9'h100
                          : (dithered_eo > 11'sd255) ? 9'h0ff : dithered_eo[8:0];

  // Drive the slice codes from registers
  logic taps_off;
  logic in_calibration;

  // Bypass leaves training alone, so a bypassed slice still holds trained codes. The retimed reset
  // clears every output here, because clk_word only starts once rst_n is released
  assign in_calibration = (state == IDLE) || (state == CAL) || !reset_n;
  assign taps_off       = in_calibration || (mode == MODE_BYPASS && state != TRAIN);

  always_ff @(posedge clk) begin
    tap1_t     <= taps_off ? '0 : thermometer1;
    tap2_s     <= !taps_off && code_tap2[4];
    tap2_t     <= taps_off ? '0 : thermometer[0];
    tap3_s     <= !taps_off && code_tap3[4];
    tap3_t     <= taps_off ? '0 : thermometer[1];
    tap4_s     <= !taps_off && code_tap4[4];
    tap4_t     <= taps_off ? '0 : thermometer[2];
    tap5_s     <= !taps_off && code_tap5[4];
    tap5_t     <= taps_off ? '0 : thermometer[3];
    dlev       <= in_calibration ? '0 : code_dlev;
    trim_de    <= reset_n ? cal_trim_de : '0;
    trim_do    <= reset_n ? cal_trim_do : '0;
    trim_ee    <= !reset_n ? '0 : in_calibration ? cal_trim_ee : trim_ee_dithered;
    trim_eo    <= !reset_n ? '0 : in_calibration ? cal_trim_eo : trim_eo_dithered;
    cal        <= reset_n && (state == CAL);
    busy       <= reset_n && seq_busy;
    trained    <= reset_n && seq_trained;
    failed     <= reset_n && seq_failed;
    fail_cause <= reset_n ? seq_fail_cause : '0;
  end

endmodule
