// Control and status registers

module rx_regs (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              reg_we,
  input  logic [5:0]        reg_addr,
  input  logic [15:0]       reg_wdata,
  output logic [15:0]       reg_rdata,

  output logic              start,
  output logic              prbs_clear,
  output logic [1:0]        mode,
  output logic [11:0]       sub_window_words,
  output logic [15:0]       window_limit,
  output logic [7:0]        settle_windows,
  output logic [15:0]       me_margin,
  output logic [15:0]       me_limit,
  output logic [15:0]       agree_limit,
  output logic [5:0]        dlev_min,
  output logic [15:0]       min_ones,
  output logic [3:0]        tap_shift,
  output logic [3:0]        level_shift,
  output logic [3:0]        track_shift,
  output logic [7:0]        dither_delta,
  output logic [7:0]        dither_words,
  output logic [7:0]        settle_words,
  output logic [15:0]       cal_vote_words,

  input  logic [2:0]        state,
  input  logic              busy,
  input  logic              trained,
  input  logic              failed,
  input  logic [2:0]        fail_cause,
  input  logic              dither_positive,
  input  logic [5:0]        tap1,
  input  logic signed [4:0] tap2,
  input  logic signed [4:0] tap3,
  input  logic signed [4:0] tap4,
  input  logic signed [4:0] tap5,
  input  logic [5:0]        dlev,
  input  logic signed [8:0] trim_de,
  input  logic signed [8:0] trim_do,
  input  logic signed [8:0] trim_ee,
  input  logic signed [8:0] trim_eo,
  input  logic [15:0]       windows_run,
  input  logic [15:0]       freeze_words_low,
  input  logic [15:0]       freeze_words_high,
  input  logic [15:0]       me_last,
  input  logic [15:0]       me_least,
  input  logic [15:0]       me_best,
  input  logic [15:0]       ve_best,
  input  logic [15:0]       agree_last,
  input  logic [15:0]       agree_best,
  input  logic              prbs_locked,
  input  logic [15:0]       prbs_errors
);

  // Register addresses
  localparam logic [5:0] A_CONTROL        = 6'h00;
  localparam logic [5:0] A_MODE           = 6'h01;
  localparam logic [5:0] A_WINDOW_WORDS   = 6'h02;
  localparam logic [5:0] A_WINDOW_LIMIT   = 6'h03;
  localparam logic [5:0] A_SETTLE_WINDOWS = 6'h04;
  localparam logic [5:0] A_ME_MARGIN      = 6'h05;
  localparam logic [5:0] A_ME_LIMIT       = 6'h06;
  localparam logic [5:0] A_DLEV_MIN       = 6'h07;
  localparam logic [5:0] A_MIN_ONES       = 6'h08;
  localparam logic [5:0] A_LMS_SHIFT      = 6'h09;
  localparam logic [5:0] A_DITHER_DELTA   = 6'h0a;
  localparam logic [5:0] A_DITHER_WORDS   = 6'h0b;
  localparam logic [5:0] A_SETTLE_WORDS   = 6'h0c;
  localparam logic [5:0] A_CAL_VOTE_WORDS = 6'h0d;
  localparam logic [5:0] A_ME_LAST        = 6'h0e;
  localparam logic [5:0] A_VE_BEST        = 6'h0f;
  localparam logic [5:0] A_STATUS         = 6'h10;
  localparam logic [5:0] A_TAP1           = 6'h11;
  localparam logic [5:0] A_TAP2           = 6'h12;
  localparam logic [5:0] A_TAP3           = 6'h13;
  localparam logic [5:0] A_TAP4           = 6'h14;
  localparam logic [5:0] A_TAP5           = 6'h15;
  localparam logic [5:0] A_DLEV           = 6'h16;
  localparam logic [5:0] A_TRIM_DE        = 6'h17;
  localparam logic [5:0] A_TRIM_DO        = 6'h18;
  localparam logic [5:0] A_TRIM_EE        = 6'h19;
  localparam logic [5:0] A_TRIM_EO        = 6'h1a;
  localparam logic [5:0] A_WINDOWS_RUN    = 6'h1b;
  localparam logic [5:0] A_FREEZE_LOW     = 6'h1c;
  localparam logic [5:0] A_FREEZE_HIGH    = 6'h1d;
  localparam logic [5:0] A_ME_LEAST       = 6'h1e;
  localparam logic [5:0] A_PRBS_ERRORS    = 6'h1f;
  localparam logic [5:0] A_ME_BEST        = 6'h20;
  localparam logic [5:0] A_AGREE_LAST     = 6'h21;
  localparam logic [5:0] A_AGREE_BEST     = 6'h22;
  localparam logic [5:0] A_AGREE_LIMIT    = 6'h23;

  // Reset values of the settings
  localparam logic [1:0]   RESET_MODE             = 2'd0;
  localparam logic [11:0]  RESET_SUB_WINDOW_WORDS = 12'd64;
  localparam logic [15:0]  RESET_WINDOW_LIMIT     = 16'd64;
  localparam logic [7:0]   RESET_SETTLE_WINDOWS   = 8'd8;
  localparam logic [15:0]  RESET_ME_MARGIN        = 16'd256;
  localparam logic [15:0]  RESET_ME_LIMIT         = 16'd2048;
  localparam logic [15:0]  RESET_AGREE_LIMIT      = 16'd3482;
  localparam logic [5:0]   RESET_DLEV_MIN         = 6'd8;
  localparam logic [15:0]  RESET_MIN_ONES         = 16'd256;
  localparam logic [11:0]  RESET_LMS_SHIFT        = 12'h244;
  localparam logic [7:0]   RESET_DITHER_DELTA     = 8'd21;
  localparam logic [7:0]   RESET_DITHER_WORDS     = 8'd16;
  localparam logic [7:0]   RESET_SETTLE_WORDS     = 8'd4;
  localparam logic [15:0]  RESET_CAL_VOTE_WORDS   = 16'd32;

  function automatic logic loads(input logic [5:0] address);
    return !reset_n || (reg_we && reg_addr == address);
  endfunction

  // Pulse start and prbs_clear
  always_ff @(posedge clk) begin
    start      <= reset_n && reg_we && reg_addr == A_CONTROL && reg_wdata[0];
    prbs_clear <= reset_n && reg_we && reg_addr == A_CONTROL && reg_wdata[1];
  end

  // Write the settings, and load their reset values while reset is low
  logic [11:0] lms_shift;

  assign {track_shift, level_shift, tap_shift} = lms_shift;

  always_ff @(posedge clk) begin
    if (loads(A_MODE))
      mode <= reset_n ? reg_wdata[1:0] : RESET_MODE;
    if (loads(A_WINDOW_WORDS))
      sub_window_words <= reset_n ? reg_wdata[15:4] : RESET_SUB_WINDOW_WORDS;
    if (loads(A_WINDOW_LIMIT))
      window_limit <= reset_n ? reg_wdata : RESET_WINDOW_LIMIT;
    if (loads(A_SETTLE_WINDOWS))
      settle_windows <= reset_n ? reg_wdata[7:0] : RESET_SETTLE_WINDOWS;
    if (loads(A_ME_MARGIN))
      me_margin <= reset_n ? reg_wdata : RESET_ME_MARGIN;
    if (loads(A_ME_LIMIT))
      me_limit <= reset_n ? reg_wdata : RESET_ME_LIMIT;
    if (loads(A_AGREE_LIMIT))
      agree_limit <= reset_n ? reg_wdata : RESET_AGREE_LIMIT;
    if (loads(A_DLEV_MIN))
      dlev_min <= reset_n ? reg_wdata[5:0] : RESET_DLEV_MIN;
    if (loads(A_MIN_ONES))
      min_ones <= reset_n ? reg_wdata : RESET_MIN_ONES;
    if (loads(A_LMS_SHIFT))
      lms_shift <= reset_n ? reg_wdata[11:0] : RESET_LMS_SHIFT;
    if (loads(A_DITHER_DELTA))
      dither_delta <= reset_n ? reg_wdata[7:0] : RESET_DITHER_DELTA;
    if (loads(A_DITHER_WORDS))
      dither_words <= reset_n ? reg_wdata[7:0] : RESET_DITHER_WORDS;
    if (loads(A_SETTLE_WORDS))
      settle_words <= reset_n ? reg_wdata[7:0] : RESET_SETTLE_WORDS;
    if (loads(A_CAL_VOTE_WORDS))
      cal_vote_words <= reset_n ? reg_wdata : RESET_CAL_VOTE_WORDS;
  end

  // Read the addressed register. An OR of the selected values maps to fewer cells than a case
  // statement, and CONTROL and unused addresses read 0
  logic [15:0] read_value;

  always_comb begin
    read_value = '0;
    read_value |= (reg_addr == A_MODE)            ? {14'd0, mode} : '0;
    read_value |= (reg_addr == A_WINDOW_WORDS)    ? {sub_window_words, 4'd0} : '0;
    read_value |= (reg_addr == A_WINDOW_LIMIT)    ? window_limit : '0;
    read_value |= (reg_addr == A_SETTLE_WINDOWS)  ? {8'd0, settle_windows} : '0;
    read_value |= (reg_addr == A_ME_MARGIN)       ? me_margin : '0;
    read_value |= (reg_addr == A_ME_LIMIT)        ? me_limit : '0;
    read_value |= (reg_addr == A_DLEV_MIN)        ? {10'd0, dlev_min} : '0;
    read_value |= (reg_addr == A_MIN_ONES)        ? min_ones : '0;
    read_value |= (reg_addr == A_LMS_SHIFT)       ? {4'd0, lms_shift} : '0;
    read_value |= (reg_addr == A_DITHER_DELTA)    ? {8'd0, dither_delta} : '0;
    read_value |= (reg_addr == A_DITHER_WORDS)    ? {8'd0, dither_words} : '0;
    read_value |= (reg_addr == A_SETTLE_WORDS)    ? {8'd0, settle_words} : '0;
    read_value |= (reg_addr == A_CAL_VOTE_WORDS)  ? cal_vote_words : '0;
    read_value |= (reg_addr == A_ME_LAST)         ? me_last : '0;
    read_value |= (reg_addr == A_VE_BEST)         ? ve_best : '0;
    read_value |= (reg_addr == A_STATUS)          ? {2'd0, dither_positive, prbs_locked, 1'b0, fail_cause,
                                                     2'd0, failed, trained, busy, state} : '0;
    read_value |= (reg_addr == A_TAP1)            ? {10'd0, tap1} : '0;
    read_value |= (reg_addr == A_TAP2)            ? 16'(tap2) : '0;
    read_value |= (reg_addr == A_TAP3)            ? 16'(tap3) : '0;
    read_value |= (reg_addr == A_TAP4)            ? 16'(tap4) : '0;
    read_value |= (reg_addr == A_TAP5)            ? 16'(tap5) : '0;
    read_value |= (reg_addr == A_DLEV)            ? {10'd0, dlev} : '0;
    read_value |= (reg_addr == A_TRIM_DE)         ? 16'(trim_de) : '0;
    read_value |= (reg_addr == A_TRIM_DO)         ? 16'(trim_do) : '0;
    read_value |= (reg_addr == A_TRIM_EE)         ? 16'(trim_ee) : '0;
    read_value |= (reg_addr == A_TRIM_EO)         ? 16'(trim_eo) : '0;
    read_value |= (reg_addr == A_WINDOWS_RUN)     ? windows_run : '0;
    read_value |= (reg_addr == A_FREEZE_LOW)      ? freeze_words_low : '0;
    read_value |= (reg_addr == A_FREEZE_HIGH)     ? freeze_words_high : '0;
    read_value |= (reg_addr == A_ME_LEAST)        ? me_least : '0;
    read_value |= (reg_addr == A_PRBS_ERRORS)     ? prbs_errors : '0;
    read_value |= (reg_addr == A_ME_BEST)         ? me_best : '0;
    read_value |= (reg_addr == A_AGREE_LAST)      ? agree_last : '0;
    read_value |= (reg_addr == A_AGREE_BEST)      ? agree_best : '0;
    read_value |= (reg_addr == A_AGREE_LIMIT)     ? agree_limit : '0;
  end

  // Register the read, so the port gives the register addressed in the previous cycle
  always_ff @(posedge clk) begin
    if (!reset_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule
