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
  logic [8:0] dither_next;
  logic       dither_run;
  logic       blank;

  // A hold of 0 words acts as 1
  assign dither_next = 9'(dither_count) + 9'd1;
  assign dither_run  = (state == TRAIN) || (state == RUN);
  assign blank       = (dither_count < settle_words);

  always_ff @(posedge clk) begin
    if (!reset_n || !dither_run) begin
      dither_count    <= '0;
      dither_positive <= 1'b1;
    end else if (dither_next >= 9'(dither_words)) begin
      dither_count    <= '0;
      dither_positive <= !dither_positive;
    end else begin
      dither_count <= dither_next[7:0];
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
  logic [1:0] word_agree;
  logic       word_odd;

  always_ff @(posedge clk) begin
    held_valid_o <= valid_o;
    held_err_o   <= err_o;
    word_samples <= 2'(valid_e) + 2'(valid_o);
    word_outside <= 2'(valid_e && (err_e == dither_positive)) + 2'(valid_o && (err_o == dither_positive));
    word_agree   <= 2'(valid_e && (err_e == decision[1])) + 2'(paired_o && (held_err_o == first_bit));
    word_odd     <= valid_o;
  end

  // Window and sub-window counters. A sub-window of at most 4095 words counts at most 8190
  // samples, and a window of at most 65520 words twice that many
  logic [11:0] sub_length;
  logic [11:0] sub_remaining;
  logic [3:0]  sub_index;
  logic        sub_end_next;
  logic        sub_end;
  logic        window_end;
  logic [12:0] sub_samples;
  logic [12:0] sub_outside;
  logic [15:0] window_words;
  logic [16:0] window_samples;
  logic [16:0] window_agree;
  logic        odd_carry;
  logic [12:0] sub_samples_now;
  logic [12:0] sub_outside_now;
  logic [15:0] window_words_now;
  logic [16:0] window_samples_now;
  logic [16:0] window_agree_now;
  logic [16:0] window_paired_now;

  // Sub-windows shorter than 16 words would end before their divide and V_e term
  assign sub_length = (sub_window_words < 12'd16) ? 12'd16 : sub_window_words;

  // The end of a sub-window is flagged a word ahead, because many registers take it
  assign sub_end    = training && sub_end_next;
  assign window_end = sub_end && (sub_index == 4'd15);

  assign sub_samples_now    = sub_samples + 13'(word_samples);
  assign sub_outside_now    = sub_outside + 13'(word_outside);
  assign window_words_now   = window_words + 16'd1;
  assign window_samples_now = window_samples + 17'(word_samples);
  assign window_agree_now   = window_agree + 17'(word_agree);

  // Every sample pairs except the window's last odd one, which pairs in the next window, and
  // the previous window's last odd one, which pairs in this one
  assign window_paired_now = window_samples_now + 17'(odd_carry) - 17'(word_odd);

  always_ff @(posedge clk) begin
    if (!training || sub_end) begin
      sub_remaining <= sub_length;
      sub_end_next  <= 1'b0;
      sub_samples   <= '0;
      sub_outside   <= '0;
    end else begin
      sub_remaining <= sub_remaining - 12'd1;
      sub_end_next  <= (sub_remaining == 12'd2);
      sub_samples   <= sub_samples_now;
      sub_outside   <= sub_outside_now;
    end

    if (!training)
      sub_index <= '0;
    else if (sub_end)
      sub_index <= sub_index + 4'd1;

    if (!training || window_end) begin
      window_words   <= '0;
      window_samples <= '0;
      window_agree   <= '0;
      odd_carry      <= training && word_odd;
    end else begin
      window_words   <= window_words_now;
      window_samples <= window_samples_now;
      window_agree   <= window_agree_now;
    end
  end

  // Sub-window M_e at 1/256 by a serial divider. M_e of 2.0 saturates at the top of the scale
  logic        sub_done;
  logic [9:0]  sub_quotient;
  logic [8:0]  sub_me;

  divider #(.BITS(10), .WIDTH(13)) sub_divider (
    .clk         (clk),
    .clear       (!training),
    .start       (sub_end),
    .numerator   (sub_outside_now),
    .denominator (sub_samples_now),
    .done        (sub_done),
    .quotient    (sub_quotient)
  );

  assign sub_me = sub_quotient[9] ? 9'h1ff : sub_quotient[8:0];

  // Window M_e at 1/4096 is the sum S of its 16 sub-window values x, and V_e in units of 2^-24
  // is 16 sum(x^2) - S^2. Each sub-window adds x (15x - 2S) to V_e, S taken before x, by serial
  // shift and add over the bits of x. V_e stays within 0 to 2^26 at every partial sum, because
  // every partial product of one term has the term's sign
  logic               first_sub;
  logic [12:0]        me_base;
  logic signed [15:0] me_slope;
  logic [8:0]         mac_bits;
  logic [25:0]        mac_addend;
  logic [12:0]        window_me;
  logic [25:0]        window_ve;
  logic [25:0]        best_ve;
  logic               ve_load;
  logic [26:0]        ve_sum;

  // A divide ends 11 words after its sub-window, so the index has already moved on
  assign first_sub = (sub_index == 4'd1);
  assign me_base   = first_sub ? '0 : window_me;
  assign me_slope  = signed'({3'b000, sub_me, 4'b0000}) - signed'(16'(sub_me)) - signed'({2'b00, me_base, 1'b0});

  assign ve_sum = {1'b0, window_ve} + {1'b0, mac_addend};

  always_ff @(posedge clk) begin
    if (!training) begin
      mac_bits  <= '0;
      window_me <= '0;
    end else if (sub_done) begin
      mac_bits  <= sub_me;
      window_me <= me_base + 13'(sub_me);
      if (first_sub)
        window_ve <= '0;
    end else begin
      mac_bits <= mac_bits >> 1;
      if (mac_bits[0])
        window_ve <= ve_sum[25:0];
    end
  end

  // The adder is idle once the last term is in, so it then compares V_e with the kept one's, whose
  // complement gives a carry exactly when V_e is the greater
  always_ff @(posedge clk) begin
    if (sub_done)
      mac_addend <= 26'(me_slope);
    else if (ve_load)
      mac_addend <= ~best_ve;
    else
      mac_addend <= mac_addend << 1;
  end

  // Average the codes over each window from their values at its 16 sub-window ends, rounded, so
  // that the set kept for a window is the one its figures describe rather than the last step of the
  // taps' wander. Each sum starts at 8 to round. Taps 2 to 5 are summed offset by 16, which flips
  // their sign bits, and the mean's sign bit is flipped back
  logic [5:0]        window_tap1;
  logic signed [4:0] window_tap2;
  logic signed [4:0] window_tap3;
  logic signed [4:0] window_tap4;
  logic signed [4:0] window_tap5;
  logic [5:0]        window_dlev;
  logic [9:0]        tap1_sum;
  logic [9:0]        dlev_sum;
  logic [9:0]        tap1_total;
  logic [9:0]        dlev_total;

  logic [8:0] tap_sum [4];
  logic [8:0] tap_total [4];
  logic [4:0] tap_now [4];

  assign tap_now[0] = {!tap2[4], tap2[3:0]};
  assign tap_now[1] = {!tap3[4], tap3[3:0]};
  assign tap_now[2] = {!tap4[4], tap4[3:0]};
  assign tap_now[3] = {!tap5[4], tap5[3:0]};
  assign tap1_total = tap1_sum + 10'(tap1);
  assign dlev_total = dlev_sum + 10'(dlev);

  for (genvar n = 0; n < 4; n++) begin : g_tap_total
    assign tap_total[n] = tap_sum[n] + 9'(tap_now[n]);
  end

  always_ff @(posedge clk) begin
    if (!training || window_end) begin
      tap1_sum <= 10'd8;
      dlev_sum <= 10'd8;
      for (int n = 0; n < 4; n++)
        tap_sum[n] <= 9'd8;
    end else if (sub_end) begin
      tap1_sum <= tap1_total;
      dlev_sum <= dlev_total;
      for (int n = 0; n < 4; n++)
        tap_sum[n] <= tap_total[n];
    end

    if (window_end) begin
      window_tap1 <= tap1_total[9:4];
      window_tap2 <= {!tap_total[0][8], tap_total[0][7:4]};
      window_tap3 <= {!tap_total[1][8], tap_total[1][7:4]};
      window_tap4 <= {!tap_total[2][8], tap_total[2][7:4]};
      window_tap5 <= {!tap_total[3][8], tap_total[3][7:4]};
      window_dlev <= dlev_total[9:4];
    end
  end

  // Window evaluation, counted in words from the window's end. The ones rate and the agreement
  // take the window divider in turn, each 15 words, and the kept set is judged once V_e is
  // complete at word 21, before the next window's first sub-window can change it at word 28. The
  // freeze falls on word 52
  localparam logic [5:0] STEP_ONES  = 6'd15;
  localparam logic [5:0] STEP_AGREE = 6'd16;
  localparam logic [5:0] STEP_LEAST   = 6'd21;
  localparam logic [5:0] STEP_PLATEAU = 6'd22;
  localparam logic [5:0] STEP_BOUND   = 6'd23;
  localparam logic [5:0] STEP_TAKE    = 6'd24;
  localparam logic [5:0] STEP_LEVEL = 6'd31;
  localparam logic [5:0] STEP_KEPT  = 6'd51;
  localparam logic [5:0] STEP_CHECK = 6'd52;

  logic [5:0]  eval_step;
  logic        window_done;
  logic [13:0] window_quotient;
  logic [16:0] held_agree;
  logic [16:0] held_paired;
  logic        divide_agree;
  logic        ones_short;

  // Divide first the window's samples by twice its words, at its last word, and then the held
  // agreement counts. The rate is compared with MIN_ONES per 1024 words, 4·MIN_ONES at 1/8192
  assign divide_agree = eval_step[4];
  assign ve_load      = (eval_step == STEP_LEAST);
  assign ones_short   = 18'(window_quotient) < {min_ones, 2'b00};

  always_ff @(posedge clk) begin
    if (window_end) begin
      held_agree  <= window_agree_now;
      held_paired <= window_paired_now;
    end
  end

  divider window_divider (
    .clk         (clk),
    .clear       (!training),
    .start       (window_end || eval_step == STEP_AGREE),
    .numerator   (divide_agree ? held_agree : window_samples_now),
    .denominator (divide_agree ? held_paired : {window_words_now, 1'b0}),
    .done        (window_done),
    .quotient    (window_quotient)
  );

  // Window figures. M_e never reaches 2^13 and the agreement lies within +-4096, so the 16-bit
  // figures are held narrower. A least M_e or plateau of all ones stands for none yet
  logic signed [13:0] agree_level;
  logic signed [13:0] last_agree;
  logic signed [13:0] kept_agree;
  logic signed [13:0] judged_agree;
  logic [13:0]        agree_magnitude;
  logic               agree_far;
  logic               kept_far;
  logic [12:0]        last_me;
  logic [12:0]        least_me;
  logic [12:0]        best_me;
  logic [12:0]        plateau_me;
  logic [15:0]        plateau_full;
  logic [16:0]        margin_bound;
  logic               best_valid;
  logic               within_margin;
  logic               best_outside;
  logic               ve_better;
  logic               improved;
  logic               take_window;
  logic [7:0]         quiet_windows;
  logic               settled;
  logic               limit_reached;
  logic [8:0]         level_quarters;
  logic [8:0]         level_floor;
  logic [2:0]         freeze_cause;

  assign agree_level          = 14'(window_quotient - 14'd4096);
  assign judged_agree         = eval_step[0] ? kept_agree : last_agree;
  assign agree_magnitude      = judged_agree[13] ? 14'(-judged_agree) : judged_agree;
  assign agree_far            = 16'(agree_magnitude) > agree_limit;
  assign plateau_full         = (plateau_me == '1) ? 16'hffff : 16'(plateau_me);
  assign level_quarters       = {1'b0, best_dlev, 2'b00};
  assign level_floor          = {1'b0, dlev_min, 2'b00} + 9'(dither_delta);

  // Windows run reaches at least 1 before any check, so a limit of 0 acts as 1. The count needs no
  // saturation, because 65535 windows meet every limit
  assign settled       = (settle_windows != '0) && (quiet_windows >= settle_windows);
  assign limit_reached = (windows_run >= window_limit);

  // Checks on the kept set and its own window, in the order of their causes. The agreement of the
  // last window is judged too, because a late lock's least M_e falls on its transition into the lock,
  // whose agreement is the lowest of the run
  // Add the margin to this window's M_e for the plateau, then to the least M_e for the bound, each
  // a word ahead of its comparison
  always_ff @(posedge clk)
    margin_bound <= 17'(eval_step[0] ? window_me : least_me) + 17'(me_margin);

  always_comb begin
    if (best_tap1 == 6'd63)
      freeze_cause = CAUSE_TAP1;
    else if (kept_far || agree_far)
      freeze_cause = CAUSE_LOCK;
    else if (16'(best_me) > me_limit)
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
    lms_clear <= 1'b0;
    lms_load  <= 1'b0;

    // Count words from start to freeze
    if (busy && freeze_words != 32'hffffffff) begin
      freeze_words[15:0] <= freeze_words[15:0] + 16'd1;
      if (freeze_words[15:0] == 16'hffff)
        freeze_words[31:16] <= freeze_words[31:16] + 16'd1;
    end

    if (start) begin
      state         <= CAL;
      training      <= 1'b0;
      fail_cause    <= CAUSE_NONE;
      lms_clear     <= 1'b1;
      eval_step     <= '0;
      best_valid    <= 1'b0;
      best_me       <= '0;
      best_ve       <= '0;
      kept_agree    <= '0;
      best_tap1     <= '0;
      best_tap2     <= '0;
      best_tap3     <= '0;
      best_tap4     <= '0;
      best_tap5     <= '0;
      best_dlev     <= '0;
      last_me       <= '0;
      least_me      <= '1;
      last_agree    <= '0;
      plateau_me    <= '1;
      quiet_windows <= '0;
      windows_run   <= '0;
      freeze_words  <= '0;
    end else if (state == CAL) begin
      if (cal_done) begin
        state      <= cal_failed ? FAIL : TRAIN;
        training   <= !cal_failed;
        fail_cause <= cal_failed ? CAUSE_CAL : CAUSE_NONE;
      end
    end else if (state == TRAIN) begin
      if (eval_step == '0) begin
        if (window_end)
          eval_step <= 6'd1;
      end else if (eval_step == STEP_CHECK) begin
        eval_step <= '0;
      end else begin
        eval_step <= eval_step + 6'd1;
      end

      case (eval_step)
        // A window with too few ones stops training at once
        STEP_ONES: begin
          if (window_done && ones_short) begin
            state      <= FAIL;
            training   <= 1'b0;
            fail_cause <= CAUSE_ONES;
            eval_step  <= '0;
            if (best_valid)
              lms_load <= 1'b1;
          end
        end

        STEP_LEAST: begin
          last_me     <= window_me;
          least_me    <= (window_me < least_me) ? window_me : least_me;
          windows_run <= windows_run + 16'd1;
        end

        STEP_PLATEAU: begin
          improved  <= (margin_bound < 17'(plateau_full));
          ve_better <= !ve_sum[26];
        end

        STEP_BOUND: begin
          within_margin <= (17'(window_me) <= margin_bound);
          best_outside  <= !best_valid || (17'(best_me) > margin_bound);
        end

        // Keep a window within the margin of the least M_e whose V_e is no greater than the
        // kept one's, or any such window once the kept one has fallen outside the margin
        STEP_TAKE: begin
          take_window   <= within_margin && (best_outside || ve_better);
          quiet_windows <= improved ? 8'd0 : (quiet_windows == 8'hff ? quiet_windows : quiet_windows + 8'd1);
          if (improved)
            plateau_me <= window_me;
          if (within_margin && (best_outside || ve_better)) begin
            best_valid <= 1'b1;
            best_me    <= window_me;
            best_ve    <= window_ve;
            best_tap1  <= window_tap1;
            best_tap2  <= window_tap2;
            best_tap3  <= window_tap3;
            best_tap4  <= window_tap4;
            best_tap5  <= window_tap5;
            best_dlev  <= window_dlev;
          end
        end

        // Agreement of the error with the next decision, +4096 when every sample agrees
        STEP_LEVEL: begin
          last_agree <= agree_level;
          if (take_window)
            kept_agree <= agree_level;
        end

        // The kept window's agreement is judged a word ahead of the last one's
        STEP_KEPT: kept_far <= agree_far;

        STEP_CHECK: begin
          if (settled || limit_reached) begin
            lms_load   <= 1'b1;
            fail_cause <= freeze_cause;
            state      <= (freeze_cause == CAUSE_NONE) ? RUN : FAIL;
            training   <= 1'b0;
          end
        end

        default: ;
      endcase
    end else begin
      eval_step <= '0;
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
      kept_agree   <= '0;
      last_me      <= '0;
      least_me     <= '1;
      last_agree   <= '0;
      windows_run  <= '0;
      freeze_words <= '0;
    end
  end

  assign busy       = (state == CAL) || (state == TRAIN);
  assign trained    = (state == RUN);
  assign failed     = (state == FAIL);
  assign me_last    = 16'(last_me);
  assign me_least   = (least_me == '1) ? 16'hffff : 16'(least_me);
  assign me_best    = 16'(best_me);
  assign ve_best    = (best_ve[25:24] != '0) ? 16'hffff : best_ve[23:8];
  assign agree_last = 16'(last_agree);
  assign agree_best = 16'(kept_agree);

endmodule
