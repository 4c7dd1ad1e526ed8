// Calibration and training sequencer

module train_seq (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic [1:0]        mode,

  input  logic [1:0]        decision,
  input  logic              first_bit,
  input  logic              err_e,
  input  logic              err_o,

  input  logic              cal_done,
  input  logic              cal_failed,
  output logic              cal_start,
  output logic              cal_enable,

  input  logic [5:0]        tap1,
  input  logic signed [4:0] tap2,
  input  logic signed [4:0] tap3,
  input  logic signed [4:0] tap4,
  input  logic signed [4:0] tap5,
  input  logic [5:0]        dlev,
  output logic              lms_clear,
  output logic              lms_load,
  output logic              lms_update,
  output logic              tracking,
  output logic [5:0]        best_tap1,
  output logic signed [4:0] best_tap2,
  output logic signed [4:0] best_tap3,
  output logic signed [4:0] best_tap4,
  output logic signed [4:0] best_tap5,
  output logic [5:0]        best_dlev,

  input  logic [11:0]       sub_window_words,
  input  logic [15:0]       window_limit,
  input  logic [7:0]        settle_windows,
  input  logic [15:0]       me_margin,
  input  logic [15:0]       me_limit,
  input  logic [15:0]       agree_limit,
  input  logic [5:0]        dlev_min,
  input  logic [15:0]       min_ones,
  input  logic [7:0]        dither_delta,
  input  logic [7:0]        dither_words,
  input  logic [7:0]        settle_words,

  output logic              dither_positive,
  output logic [2:0]        state,
  output logic              busy,
  output logic              trained,
  output logic              failed,
  output logic [2:0]        fail_cause,
  output logic [15:0]       windows_run,
  output logic [31:0]       freeze_words,
  output logic [15:0]       me_last,
  output logic [15:0]       me_least,
  output logic [15:0]       me_best,
  output logic [15:0]       ve_best,
  output logic [15:0]       agree_last,
  output logic [15:0]       agree_best
);

  localparam logic [2:0] IDLE  = 3'd0;
  localparam logic [2:0] CAL   = 3'd1;
  localparam logic [2:0] TRAIN = 3'd2;
  localparam logic [2:0] RUN   = 3'd3;
  localparam logic [2:0] FAIL  = 3'd4;

  localparam logic [2:0] CAUSE_NONE    = 3'd0;
  localparam logic [2:0] CAUSE_CAL     = 3'd1;
  localparam logic [2:0] CAUSE_TIMEOUT = 3'd2;
  localparam logic [2:0] CAUSE_TAP1    = 3'd3;
  localparam logic [2:0] CAUSE_ME      = 3'd4;
  localparam logic [2:0] CAUSE_DLEV    = 3'd5;
  localparam logic [2:0] CAUSE_ONES    = 3'd6;
  localparam logic [2:0] CAUSE_LOCK    = 3'd7;

  localparam logic [1:0] MODE_TRACK = 2'd1;

  // Training flag, a copy of state == TRAIN kept as its own register because most of the window
  // logic hangs on it
  logic training;

  // Dither sign and settling blank
  logic [7:0] dither_count;
  logic [7:0] dither_hold;
  logic       dither_run;
  logic       blank;

  assign dither_hold = (dither_words == '0) ? 8'd1 : dither_words;
  assign dither_run  = (state == TRAIN) || (state == RUN);
  assign blank       = (dither_count < settle_words);

  always_ff @(posedge clk) begin
    if (!reset_n || !dither_run) begin
      dither_count    <= '0;
      dither_positive <= 1'b1;
    end else if (dither_count >= dither_hold - 8'd1) begin
      dither_count    <= '0;
      dither_positive <= !dither_positive;
    end else begin
      dither_count <= dither_count + 8'd1;
    end
  end

  assign tracking   = (state == RUN) && (mode == MODE_TRACK);
  assign lms_update = ((state == TRAIN) || tracking) && !blank;

  // Classify the error samples of the word. The odd sample is paired with the next word's
  // first bit, its next decision, one word later
  logic valid_e;
  logic valid_o;
  logic held_valid_o;
  logic held_err_o;
  logic paired_o;

  assign valid_e  = training && !blank && decision[0];
  assign valid_o  = training && !blank && decision[1];
  assign paired_o = training && held_valid_o;

  logic [1:0] word_samples;
  logic [1:0] word_outside;
  logic [1:0] word_paired;
  logic [1:0] word_agree;

  always_ff @(posedge clk) begin
    held_valid_o <= valid_o;
    held_err_o   <= err_o;
    word_samples <= 2'(valid_e) + 2'(valid_o);
    word_outside <= 2'(valid_e && (err_e == dither_positive)) + 2'(valid_o && (err_o == dither_positive));
    word_paired  <= 2'(valid_e) + 2'(paired_o);
    word_agree   <= 2'(valid_e && (err_e == decision[1])) + 2'(paired_o && (held_err_o == first_bit));
  end

  // Window and sub-window counters. A sub-window of at most 4095 words counts at most 8190
  // samples, and a window of at most 65520 words twice that many
  logic [11:0] sub_last_count;
  logic [11:0] sub_remaining;
  logic [3:0]  sub_index;
  logic        last_sub;
  logic        sub_end;
  logic        window_end;
  logic [12:0] sub_samples;
  logic [12:0] sub_outside;
  logic [15:0] window_words;
  logic [16:0] window_samples;
  logic [16:0] window_paired;
  logic [16:0] window_agree;
  logic [12:0] sub_samples_now;
  logic [12:0] sub_outside_now;
  logic [15:0] window_words_now;
  logic [16:0] window_samples_now;
  logic [16:0] window_paired_now;
  logic [16:0] window_agree_now;

  // Sub-windows shorter than 16 words would end before their divide and square
  always_ff @(posedge clk)
    sub_last_count <= (sub_window_words < 12'd16) ? 12'd15 : sub_window_words - 12'd1;

  // The end of a sub-window is flagged a word ahead, because many registers take it
  logic sub_end_next;

  assign sub_end    = training && sub_end_next;
  assign window_end = sub_end && last_sub;

  assign sub_samples_now    = sub_samples + 13'(word_samples);
  assign sub_outside_now    = sub_outside + 13'(word_outside);
  assign window_words_now   = window_words + 16'd1;
  assign window_samples_now = window_samples + 17'(word_samples);
  assign window_paired_now  = window_paired + 17'(word_paired);
  assign window_agree_now   = window_agree + 17'(word_agree);

  always_ff @(posedge clk) begin
    if (!training) begin
      sub_remaining  <= sub_last_count;
      sub_end_next   <= 1'b0;
      sub_index      <= '0;
      last_sub       <= 1'b0;
      sub_samples    <= '0;
      sub_outside    <= '0;
      window_words   <= '0;
      window_samples <= '0;
      window_paired  <= '0;
      window_agree   <= '0;
    end else if (sub_end) begin
      sub_remaining <= sub_last_count;
      sub_end_next  <= 1'b0;
      sub_index     <= sub_index + 4'd1;
      last_sub      <= (sub_index == 4'd14);
      sub_samples   <= '0;
      sub_outside   <= '0;
      if (window_end) begin
        window_words   <= '0;
        window_samples <= '0;
        window_paired  <= '0;
        window_agree   <= '0;
      end else begin
        window_words   <= window_words_now;
        window_samples <= window_samples_now;
        window_paired  <= window_paired_now;
        window_agree   <= window_agree_now;
      end
    end else begin
      sub_remaining  <= sub_remaining - 12'd1;
      sub_end_next   <= (sub_remaining == 12'd1);
      sub_samples    <= sub_samples_now;
      sub_outside    <= sub_outside_now;
      window_words   <= window_words_now;
      window_samples <= window_samples_now;
      window_paired  <= window_paired_now;
      window_agree   <= window_agree_now;
    end
  end

  // Sub-window M_e at 1/256 by a serial divider, then its square by serial shift and add
  logic        sub_start;
  logic        sub_done;
  logic [9:0]  sub_quotient;
  logic        sub_last;
  logic [8:0]  sub_me;
  logic [8:0]  square_bits;
  logic [21:0] square_addend;
  logic [3:0]  square_step;
  logic        squaring;
  logic        square_last;
  logic [13:0] sum_me;
  logic [21:0] sum_me_square;
  logic [13:0] total_me;
  logic [21:0] total_me_square;
  logic        totals_ready;

  assign sub_start = sub_end;

  divider #(.BITS(10), .WIDTH(13)) sub_divider (
    .clk         (clk),
    .clear       (!training),
    .start       (sub_start),
    .numerator   (sub_outside_now),
    .denominator (sub_samples_now),
    .done        (sub_done),
    .quotient    (sub_quotient)
  );

  // M_e of 2.0 saturates at the top of the 1/256 scale. The window's M_e at 1/4096 is the sum of
  // its 16 sub-window values
  always_ff @(posedge clk) begin
    if (!training) begin
      sub_last        <= 1'b0;
      squaring        <= 1'b0;
      square_last     <= 1'b0;
      sum_me          <= '0;
      sum_me_square   <= '0;
      totals_ready    <= 1'b0;
    end else begin
      totals_ready <= 1'b0;
      if (sub_start)
        sub_last <= window_end;

      if (sub_done) begin
        sub_me        <= sub_quotient[9] ? 9'h1ff : sub_quotient[8:0];
        square_step   <= '0;
        squaring      <= 1'b1;
        square_last   <= sub_last;
      end else if (squaring) begin
        // Add M_e shifted by each set bit of itself, one bit a clock
        if (square_step == '0) begin
          sum_me        <= sum_me + 14'(sub_me);
          square_bits   <= sub_me;
          square_addend <= 22'(sub_me);
          square_step   <= 4'd1;
        end else if (square_step != 4'd10) begin
          if (square_bits[0])
            sum_me_square <= sum_me_square + square_addend;
          square_bits   <= square_bits >> 1;
          square_addend <= square_addend << 1;
          square_step   <= square_step + 4'd1;
        end else begin
          squaring <= 1'b0;
          if (square_last) begin
            total_me        <= sum_me;
            total_me_square <= sum_me_square;
            totals_ready    <= 1'b1;
            sum_me          <= '0;
            sum_me_square   <= '0;
          end
        end
      end
    end
  end

  // Average the codes over each window from their values at its 16 sub-window ends, rounded, so
  // that the set kept for a window is the one its figures describe rather than the last step of the
  // taps' wander
  typedef logic signed [6:0]  code_t;
  typedef logic signed [10:0] code_sum_t;

  code_t     code_now [6];
  code_sum_t code_sum [6];
  code_sum_t code_total [6];
  code_t     code_mean [6];

  assign code_now[0] = code_t'({1'b0, tap1});
  assign code_now[1] = code_t'(tap2);
  assign code_now[2] = code_t'(tap3);
  assign code_now[3] = code_t'(tap4);
  assign code_now[4] = code_t'(tap5);
  assign code_now[5] = code_t'({1'b0, dlev});

  for (genvar n = 0; n < 6; n++) begin : g_code_mean
    assign code_total[n] = code_sum[n] + code_sum_t'(code_now[n]) + code_sum_t'(8);
    assign code_mean[n]  = code_t'(code_total[n] >>> 4);
  end

  always_ff @(posedge clk) begin
    if (!training || window_end) begin
      for (int n = 0; n < 6; n++)
        code_sum[n] <= '0;
    end else if (sub_end) begin
      for (int n = 0; n < 6; n++)
        code_sum[n] <= code_sum[n] + code_sum_t'(code_now[n]);
    end
  end

  // Hold the window's codes and agreement counts at its end
  logic [5:0]        window_tap1;
  logic signed [4:0] window_tap2;
  logic signed [4:0] window_tap3;
  logic signed [4:0] window_tap4;
  logic signed [4:0] window_tap5;
  logic [5:0]        window_dlev;
  logic [16:0]       held_paired;
  logic [16:0]       held_agree;

  always_ff @(posedge clk) begin
    if (window_end) begin
      window_tap1 <= code_mean[0][5:0];
      window_tap2 <= code_mean[1][4:0];
      window_tap3 <= code_mean[2][4:0];
      window_tap4 <= code_mean[3][4:0];
      window_tap5 <= code_mean[4][4:0];
      window_dlev <= code_mean[5][5:0];
      held_paired <= window_paired_now;
      held_agree  <= window_agree_now;
    end
  end

  // Window evaluation, one step a word over about 50 words, well inside the next window of 256 or more
  localparam logic [3:0] EV_IDLE   = 4'd0;
  localparam logic [3:0] EV_ONES   = 4'd1;
  localparam logic [3:0] EV_AGREE  = 4'd2;
  localparam logic [3:0] EV_TOTALS = 4'd3;
  localparam logic [3:0] EV_SQUARE = 4'd4;
  localparam logic [3:0] EV_NEXT   = 4'd5;
  localparam logic [3:0] EV_LEAST  = 4'd6;
  localparam logic [3:0] EV_BOUND  = 4'd7;
  localparam logic [3:0] EV_TAKE   = 4'd8;
  localparam logic [3:0] EV_KEEP   = 4'd9;
  localparam logic [3:0] EV_CHECK  = 4'd10;

  logic [3:0]  eval_state;
  logic        window_start;
  logic        window_done;
  logic [13:0] window_quotient;
  logic [16:0] divide_numerator;
  logic [16:0] divide_denominator;
  logic        divide_agree;
  logic        totals_seen;
  logic [17:0] ones_bound;

  // Divide first the window's samples by twice its words, at its last word, and then the held
  // agreement counts. The rate is compared with MIN_ONES per 1024 words, 4·MIN_ONES at 1/8192
  assign divide_numerator   = divide_agree ? held_agree : window_samples_now;
  assign divide_denominator = divide_agree ? held_paired : {window_words_now, 1'b0};
  assign ones_bound         = {min_ones, 2'b00};

  divider window_divider (
    .clk         (clk),
    .clear       (!training),
    .start       (window_end || window_start),
    .numerator   (divide_numerator),
    .denominator (divide_denominator),
    .done        (window_done),
    .quotient    (window_quotient)
  );

  // Window figures, V_e in units of 2^-24
  logic [15:0]        window_me;
  logic signed [15:0] window_agree_level;
  logic [15:0]        agree_magnitude;
  logic [15:0]        best_agree_magnitude;
  logic [13:0]        multiply_bits;
  logic [27:0]        multiply_addend;
  logic [3:0]         multiply_step;
  logic [27:0]        window_ve;
  logic [15:0]        least_next;
  logic [16:0]        margin_bound;
  logic [16:0]        plateau_bound;
  logic               ve_better;
  logic               take_window;
  logic               improved;
  logic [7:0]         quiet_next;
  logic [15:0]        windows_next;
  logic               limit_reached;
  logic               settled;
  logic               ending;

  logic [15:0]        best_me;
  logic [27:0]        best_ve;
  logic signed [15:0] best_agree;
  logic               best_valid;
  logic [15:0]        plateau_me;
  logic [7:0]         quiet_windows;
  logic [15:0]        window_limit_used;
  logic [8:0]         level_quarters;
  logic [8:0]         level_floor;
  logic [2:0]         freeze_cause;

  assign window_limit_used    = (window_limit == '0) ? 16'd1 : window_limit;
  assign agree_magnitude      = window_agree_level[15] ? 16'(-window_agree_level) : window_agree_level;
  assign best_agree_magnitude = best_agree[15] ? 16'(-best_agree) : best_agree;
  assign level_quarters       = {1'b0, best_dlev, 2'b00};
  assign level_floor          = {1'b0, dlev_min, 2'b00} + 9'(dither_delta);

  // Checks on the kept set and its own window, in the order of their causes. The agreement of the
  // last window is judged too, because a late lock's least M_e falls on its transition into the lock,
  // whose agreement is the lowest of the run
  always_comb begin
    if (best_tap1 == 6'd63)
      freeze_cause = CAUSE_TAP1;
    else if (best_agree_magnitude > agree_limit || agree_magnitude > agree_limit)
      freeze_cause = CAUSE_LOCK;
    else if (best_me > me_limit)
      freeze_cause = CAUSE_ME;
    else if (level_quarters < level_floor)
      freeze_cause = CAUSE_DLEV;
    else if (!settled && settle_windows != '0)
      freeze_cause = CAUSE_TIMEOUT;
    else
      freeze_cause = CAUSE_NONE;
  end

  // Sequencer
  assign cal_start  = start;
  assign cal_enable = (state == CAL);

  always_ff @(posedge clk) begin
    lms_clear    <= 1'b0;
    lms_load     <= 1'b0;
    window_start <= 1'b0;

    // Count words from start to freeze
    if (busy && freeze_words != 32'hffffffff) begin
      freeze_words[15:0] <= freeze_words[15:0] + 16'd1;
      if (freeze_words[15:0] == 16'hffff)
        freeze_words[31:16] <= freeze_words[31:16] + 16'd1;
    end

    if (start) begin
      state                <= CAL;
      training             <= 1'b0;
      fail_cause           <= CAUSE_NONE;
      lms_clear            <= 1'b1;
      eval_state           <= EV_IDLE;
      divide_agree         <= 1'b0;
      totals_seen          <= 1'b0;
      best_valid           <= 1'b0;
      best_me              <= '0;
      best_ve              <= '0;
      best_agree           <= '0;
      best_tap1            <= '0;
      best_tap2            <= '0;
      best_tap3            <= '0;
      best_tap4            <= '0;
      best_tap5            <= '0;
      best_dlev            <= '0;
      me_last              <= '0;
      me_least             <= 16'hffff;
      agree_last           <= '0;
      plateau_me           <= 16'hffff;
      quiet_windows        <= '0;
      windows_run          <= '0;
      freeze_words         <= '0;
    end else if (state == CAL) begin
      if (cal_done) begin
        state      <= cal_failed ? FAIL : TRAIN;
        training   <= !cal_failed;
        fail_cause <= cal_failed ? CAUSE_CAL : CAUSE_NONE;
      end
    end else if (state == TRAIN) begin
      if (totals_ready)
        totals_seen <= 1'b1;

      case (eval_state)
        EV_IDLE: begin
          if (window_end)
            eval_state <= EV_ONES;
        end

        // A window with too few ones stops training at once
        EV_ONES: begin
          if (window_done) begin
            if (18'(window_quotient) < ones_bound) begin
              state      <= FAIL;
              training   <= 1'b0;
              fail_cause <= CAUSE_ONES;
              eval_state <= EV_IDLE;
              if (best_valid)
                lms_load <= 1'b1;
            end else begin
              divide_agree <= 1'b1;
              window_start <= 1'b1;
              eval_state   <= EV_AGREE;
            end
          end
        end

        // Agreement of the error with the next decision, +4096 when every sample agrees
        EV_AGREE: begin
          if (window_done) begin
            window_agree_level <= signed'(16'(window_quotient)) - 16'sd4096;
            divide_agree       <= 1'b0;
            eval_state         <= EV_TOTALS;
          end
        end

        EV_TOTALS: begin
          if (totals_ready || totals_seen) begin
            totals_seen     <= 1'b0;
            window_me       <= 16'(total_me);
            window_ve       <= 28'(total_me_square) << 4;
            multiply_bits   <= total_me;
            multiply_addend <= 28'(total_me);
            multiply_step   <= '0;
            eval_state      <= EV_SQUARE;
          end
        end

        // V_e = 16 sum(M_e^2) - sum(M_e)^2, taking off the square one partial product a word
        EV_SQUARE: begin
          if (multiply_bits[0])
            window_ve <= window_ve - multiply_addend;
          multiply_bits   <= multiply_bits >> 1;
          multiply_addend <= multiply_addend << 1;
          multiply_step   <= multiply_step + 4'd1;
          if (multiply_step == 4'd13)
            eval_state <= EV_NEXT;
        end

        EV_NEXT: begin
          least_next    <= (window_me < me_least) ? window_me : me_least;
          windows_next  <= (windows_run == 16'hffff) ? windows_run : windows_run + 16'd1;
          plateau_bound <= 17'(window_me) + 17'(me_margin);
          eval_state    <= EV_LEAST;
        end

        EV_LEAST: begin
          margin_bound  <= 17'(least_next) + 17'(me_margin);
          ve_better     <= (window_ve <= best_ve);
          improved      <= (plateau_bound < 17'(plateau_me));
          limit_reached <= (windows_next >= window_limit_used);
          eval_state    <= EV_BOUND;
        end

        // Keep a window within the margin of the least M_e whose V_e is no greater than the
        // kept one's, or any such window once the kept one has fallen outside the margin
        EV_BOUND: begin
          take_window <= (17'(window_me) <= margin_bound)
                         && (!best_valid || 17'(best_me) > margin_bound || ve_better);
          quiet_next  <= improved ? 8'd0 : (quiet_windows == 8'hff ? quiet_windows : quiet_windows + 8'd1);
          eval_state  <= EV_TAKE;
        end

        EV_TAKE: begin
          settled       <= (settle_windows != '0) && (quiet_next >= settle_windows);
          windows_run   <= windows_next;
          me_last       <= window_me;
          me_least      <= least_next;
          agree_last    <= window_agree_level;
          quiet_windows <= quiet_next;
          if (improved)
            plateau_me <= window_me;
          if (take_window) begin
            best_valid           <= 1'b1;
            best_me              <= window_me;
            best_ve              <= window_ve;
            best_agree           <= window_agree_level;
            best_tap1            <= window_tap1;
            best_tap2            <= window_tap2;
            best_tap3            <= window_tap3;
            best_tap4            <= window_tap4;
            best_tap5            <= window_tap5;
            best_dlev            <= window_dlev;
          end
          eval_state <= EV_KEEP;
        end

        EV_KEEP: begin
          ending     <= settled || limit_reached;
          eval_state <= EV_CHECK;
        end

        EV_CHECK: begin
          if (ending) begin
            lms_load   <= 1'b1;
            fail_cause <= freeze_cause;
            state      <= (freeze_cause == CAUSE_NONE) ? RUN : FAIL;
            training   <= 1'b0;
          end
          eval_state <= EV_IDLE;
        end

        default: eval_state <= EV_IDLE;
      endcase
    end else begin
      eval_state  <= EV_IDLE;
      totals_seen <= 1'b0;
    end

    // Clear the state and every figure that the read-back shows at reset. The LMS clear is held
    // through reset so that its accumulators start known
    if (!reset_n) begin
      state        <= IDLE;
      training     <= 1'b0;
      fail_cause   <= CAUSE_NONE;
      lms_clear    <= 1'b1;
      lms_load     <= 1'b0;
      best_me      <= '0;
      best_ve      <= '0;
      best_agree   <= '0;
      me_last      <= '0;
      me_least     <= 16'hffff;
      agree_last   <= '0;
      windows_run  <= '0;
      freeze_words <= '0;
    end
  end

  assign busy       = (state == CAL) || (state == TRAIN);
  assign trained    = (state == RUN);
  assign failed     = (state == FAIL);
  assign me_best    = best_me;
  assign agree_best = best_agree;
  assign ve_best    = (best_ve[27:24] != '0) ? 16'hffff : best_ve[23:8];

endmodule
