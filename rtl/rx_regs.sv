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

  // Write the settings
  always_ff @(posedge clk) begin
    if (!reset_n) begin
      start            <= 1'b0;
      prbs_clear       <= 1'b0;
      mode             <= 2'd0;
      sub_window_words <= 12'd64;
      window_limit     <= 16'd64;
      settle_windows   <= 8'd8;
      me_margin        <= 16'd256;
      me_limit         <= 16'd2048;
      agree_limit      <= 16'd3482;
      dlev_min         <= 6'd8;
      min_ones         <= 16'd256;
      tap_shift        <= 4'd4;
      level_shift      <= 4'd4;
      track_shift      <= 4'd2;
      dither_delta     <= 8'd21;
      dither_words     <= 8'd16;
      settle_words     <= 8'd4;
      cal_vote_words   <= 16'd32;
    end else begin
      start      <= 1'b0;
      prbs_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          A_CONTROL: begin
            start      <= reg_wdata[0];
            prbs_clear <= reg_wdata[1];
          end
          A_MODE:           mode             <= reg_wdata[1:0];
          A_WINDOW_WORDS:   sub_window_words <= reg_wdata[15:4];
          A_WINDOW_LIMIT:   window_limit     <= reg_wdata;
          A_SETTLE_WINDOWS: settle_windows   <= reg_wdata[7:0];
          A_ME_MARGIN:      me_margin        <= reg_wdata;
          A_ME_LIMIT:       me_limit         <= reg_wdata;
          A_AGREE_LIMIT:    agree_limit      <= reg_wdata;
          A_DLEV_MIN:       dlev_min         <= reg_wdata[5:0];
          A_MIN_ONES:       min_ones         <= reg_wdata;
          A_LMS_SHIFT: begin
            tap_shift   <= reg_wdata[3:0];
            level_shift <= reg_wdata[7:4];
            track_shift <= reg_wdata[11:8];
          end
          A_DITHER_DELTA:   dither_delta     <= reg_wdata[7:0];
          A_DITHER_WORDS:   dither_words     <= reg_wdata[7:0];
          A_SETTLE_WORDS:   settle_words     <= reg_wdata[7:0];
          A_CAL_VOTE_WORDS: cal_vote_words   <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // Read the addressed register
  logic [15:0] read_value;

  always_comb begin
    case (reg_addr)
      A_CONTROL:        read_value = '0;
      A_MODE:           read_value = {14'd0, mode};
      A_WINDOW_WORDS:   read_value = {sub_window_words, 4'd0};
      A_WINDOW_LIMIT:   read_value = window_limit;
      A_SETTLE_WINDOWS: read_value = {8'd0, settle_windows};
      A_ME_MARGIN:      read_value = me_margin;
      A_ME_LIMIT:       read_value = me_limit;
      A_DLEV_MIN:       read_value = {10'd0, dlev_min};
      A_MIN_ONES:       read_value = min_ones;
      A_LMS_SHIFT:      read_value = {4'd0, track_shift, level_shift, tap_shift};
      A_DITHER_DELTA:   read_value = {8'd0, dither_delta};
      A_DITHER_WORDS:   read_value = {8'd0, dither_words};
      A_SETTLE_WORDS:   read_value = {8'd0, settle_words};
      A_CAL_VOTE_WORDS: read_value = cal_vote_words;
      A_ME_LAST:        read_value = me_last;
      A_VE_BEST:        read_value = ve_best;
      A_STATUS:         read_value = {2'd0, dither_positive, prbs_locked, 1'b0, fail_cause,
                                     2'd0, failed, trained, busy, state};
      A_TAP1:           read_value = {10'd0, tap1};
      A_TAP2:           read_value = 16'(tap2);
      A_TAP3:           read_value = 16'(tap3);
      A_TAP4:           read_value = 16'(tap4);
      A_TAP5:           read_value = 16'(tap5);
      A_DLEV:           read_value = {10'd0, dlev};
      A_TRIM_DE:        read_value = 16'(trim_de);
      A_TRIM_DO:        read_value = 16'(trim_do);
      A_TRIM_EE:        read_value = 16'(trim_ee);
      A_TRIM_EO:        read_value = 16'(trim_eo);
      A_WINDOWS_RUN:    read_value = windows_run;
      A_FREEZE_LOW:     read_value = freeze_words_low;
      A_FREEZE_HIGH:    read_value = freeze_words_high;
      A_ME_LEAST:       read_value = me_least;
      A_PRBS_ERRORS:    read_value = prbs_errors;
      A_ME_BEST:        read_value = me_best;
      A_AGREE_LAST:     read_value = agree_last;
      A_AGREE_BEST:     read_value = agree_best;
      A_AGREE_LIMIT:    read_value = agree_limit;
      default:          read_value = '0;
    endcase
  end

  // Register the read, so the port gives the register addressed in the previous cycle
  always_ff @(posedge clk) begin
    if (!reset_n)
      reg_rdata <= '0;
    else
      reg_rdata <= read_value;
  end

endmodule
