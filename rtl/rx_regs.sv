// Control and status registers

module rx_regs (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              reg_we,
  input  logic [4:0]        reg_addr,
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
  input  logic [15:0]       ve_best,
  input  logic              prbs_locked,
  input  logic [15:0]       prbs_errors
);

  // Register addresses
  localparam logic [4:0] A_CONTROL        = 5'h00;
  localparam logic [4:0] A_MODE           = 5'h01;
  localparam logic [4:0] A_WINDOW_WORDS   = 5'h02;
  localparam logic [4:0] A_WINDOW_LIMIT   = 5'h03;
  localparam logic [4:0] A_SETTLE_WINDOWS = 5'h04;
  localparam logic [4:0] A_ME_MARGIN      = 5'h05;
  localparam logic [4:0] A_ME_LIMIT       = 5'h06;
  localparam logic [4:0] A_DLEV_MIN       = 5'h07;
  localparam logic [4:0] A_MIN_ONES       = 5'h08;
  localparam logic [4:0] A_LMS_SHIFT      = 5'h09;
  localparam logic [4:0] A_DITHER_DELTA   = 5'h0a;
  localparam logic [4:0] A_DITHER_WORDS   = 5'h0b;
  localparam logic [4:0] A_SETTLE_WORDS   = 5'h0c;
  localparam logic [4:0] A_CAL_VOTE_WORDS = 5'h0d;
  localparam logic [4:0] A_ME_LAST        = 5'h0e;
  localparam logic [4:0] A_VE_BEST        = 5'h0f;
  localparam logic [4:0] A_STATUS         = 5'h10;
  localparam logic [4:0] A_TAP1           = 5'h11;
  localparam logic [4:0] A_TAP2           = 5'h12;
  localparam logic [4:0] A_TAP3           = 5'h13;
  localparam logic [4:0] A_TAP4           = 5'h14;
  localparam logic [4:0] A_TAP5           = 5'h15;
  localparam logic [4:0] A_DLEV           = 5'h16;
  localparam logic [4:0] A_TRIM_DE        = 5'h17;
  localparam logic [4:0] A_TRIM_DO        = 5'h18;
  localparam logic [4:0] A_TRIM_EE        = 5'h19;
  localparam logic [4:0] A_TRIM_EO        = 5'h1a;
  localparam logic [4:0] A_WINDOWS_RUN    = 5'h1b;
  localparam logic [4:0] A_FREEZE_LOW     = 5'h1c;
  localparam logic [4:0] A_FREEZE_HIGH    = 5'h1d;
  localparam logic [4:0] A_ME_LEAST       = 5'h1e;
  localparam logic [4:0] A_PRBS_ERRORS    = 5'h1f;

  // Write the settings
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start            <= 1'b0;
      prbs_clear       <= 1'b0;
      mode             <= 2'd0;
      sub_window_words <= 12'd64;
      window_limit     <= 16'd64;
      settle_windows   <= 8'd8;
      me_margin        <= 16'd256;
      me_limit         <= 16'd2048;
      dlev_min         <= 6'd8;
      min_ones         <= 16'd256;
      tap_shift        <= 4'd4;
      level_shift      <= 4'd4;
      track_shift      <= 4'd2;
      dither_delta     <= 8'd32;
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
  always_comb begin
    case (reg_addr)
      A_CONTROL:        reg_rdata = '0;
      A_MODE:           reg_rdata = {14'd0, mode};
      A_WINDOW_WORDS:   reg_rdata = {sub_window_words, 4'd0};
      A_WINDOW_LIMIT:   reg_rdata = window_limit;
      A_SETTLE_WINDOWS: reg_rdata = {8'd0, settle_windows};
      A_ME_MARGIN:      reg_rdata = me_margin;
      A_ME_LIMIT:       reg_rdata = me_limit;
      A_DLEV_MIN:       reg_rdata = {10'd0, dlev_min};
      A_MIN_ONES:       reg_rdata = min_ones;
      A_LMS_SHIFT:      reg_rdata = {4'd0, track_shift, level_shift, tap_shift};
      A_DITHER_DELTA:   reg_rdata = {8'd0, dither_delta};
      A_DITHER_WORDS:   reg_rdata = {8'd0, dither_words};
      A_SETTLE_WORDS:   reg_rdata = {8'd0, settle_words};
      A_CAL_VOTE_WORDS: reg_rdata = cal_vote_words;
      A_ME_LAST:        reg_rdata = me_last;
      A_VE_BEST:        reg_rdata = ve_best;
      A_STATUS:         reg_rdata = {2'd0, dither_positive, prbs_locked, 1'b0, fail_cause,
                                     2'd0, failed, trained, busy, state};
      A_TAP1:           reg_rdata = {10'd0, tap1};
      A_TAP2:           reg_rdata = 16'(tap2);
      A_TAP3:           reg_rdata = 16'(tap3);
      A_TAP4:           reg_rdata = 16'(tap4);
      A_TAP5:           reg_rdata = 16'(tap5);
      A_DLEV:           reg_rdata = {10'd0, dlev};
      A_TRIM_DE:        reg_rdata = 16'(trim_de);
      A_TRIM_DO:        reg_rdata = 16'(trim_do);
      A_TRIM_EE:        reg_rdata = 16'(trim_ee);
      A_TRIM_EO:        reg_rdata = 16'(trim_eo);
      A_WINDOWS_RUN:    reg_rdata = windows_run;
      A_FREEZE_LOW:     reg_rdata = freeze_words_low;
      A_FREEZE_HIGH:    reg_rdata = freeze_words_high;
      A_ME_LEAST:       reg_rdata = me_least;
      A_PRBS_ERRORS:    reg_rdata = prbs_errors;
      default:          reg_rdata = '0;
    endcase
  end

endmodule
