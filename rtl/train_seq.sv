// Calibration and training sequencer

module train_seq (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [1:0]        mode,

  input  logic [1:0]        decision,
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
  output logic [15:0]       ve_best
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

  localparam logic [1:0] MODE_TRACK = 2'd1;

  // Dither sign and settling blank
  logic [7:0] dither_count;
  logic [7:0] dither_hold;
  logic       dither_run;
  logic       blank;

  assign dither_hold = (dither_words == '0) ? 8'd1 : dither_words;
  assign dither_run  = (state == TRAIN) || (state == RUN);
  assign blank       = (dither_count < settle_words);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dither_count    <= '0;
      dither_positive <= 1'b1;
    end else if (!dither_run) begin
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

  // Classify the two error samples of the word
  logic       valid_e;
  logic       valid_o;
  logic [1:0] word_samples;
  logic [1:0] word_outside;

  assign valid_e      = (state == TRAIN) && !blank && decision[0];
  assign valid_o      = (state == TRAIN) && !blank && decision[1];
  assign word_samples = 2'(valid_e) + 2'(valid_o);
  assign word_outside = 2'(valid_e && (err_e == dither_positive))
                      + 2'(valid_o && (err_o == dither_positive));

  // Window and sub-window counters
  logic [11:0] sub_length;
  logic [11:0] sub_count;
  logic [3:0]  sub_index;
  logic        sub_end;
  logic        window_end;
  logic [16:0] sub_samples;
  logic [16:0] sub_outside;
  logic [16:0] window_samples;
  logic [16:0] window_outside;
  logic [16:0] sub_samples_now;
  logic [16:0] sub_outside_now;
  logic [16:0] window_samples_now;
  logic [16:0] window_outside_now;

  // Sub-windows shorter than 16 words would end before their divide
  assign sub_length    = (sub_window_words < 12'd16) ? 12'd16 : sub_window_words;
  assign sub_end       = (state == TRAIN) && (sub_count == sub_length - 12'd1);
  assign window_end    = sub_end && (sub_index == 4'd15);

  assign sub_samples_now    = sub_samples + 17'(word_samples);
  assign sub_outside_now    = sub_outside + 17'(word_outside);
  assign window_samples_now = window_samples + 17'(word_samples);
  assign window_outside_now = window_outside + 17'(word_outside);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sub_count      <= '0;
      sub_index      <= '0;
      sub_samples    <= '0;
      sub_outside    <= '0;
      window_samples <= '0;
      window_outside <= '0;
    end else if (state != TRAIN) begin
      sub_count      <= '0;
      sub_index      <= '0;
      sub_samples    <= '0;
      sub_outside    <= '0;
      window_samples <= '0;
      window_outside <= '0;
    end else if (sub_end) begin
      sub_count   <= '0;
      sub_index   <= sub_index + 4'd1;
      sub_samples <= '0;
      sub_outside <= '0;
      if (window_end) begin
        window_samples <= '0;
        window_outside <= '0;
      end else begin
        window_samples <= window_samples_now;
        window_outside <= window_outside_now;
      end
    end else begin
      sub_count      <= sub_count + 12'd1;
      sub_samples    <= sub_samples_now;
      sub_outside    <= sub_outside_now;
      window_samples <= window_samples_now;
      window_outside <= window_outside_now;
    end
  end

  // Divide outside by samples, lane 0 for sub-windows and lane 1 for windows
  logic [30:0] remainder [2];
  logic [30:0] divisor [2];
  logic [13:0] quotient [2];
  logic [3:0]  divide_step [2];
  logic [1:0]  dividing;
  logic [1:0]  divide_done;
  logic [1:0]  divide_start;
  logic [16:0] start_outside [2];
  logic [16:0] start_samples [2];

  assign divide_start     = {window_end, sub_end};
  assign start_outside[0] = sub_outside_now;
  assign start_samples[0] = sub_samples_now;
  assign start_outside[1] = window_outside_now;
  assign start_samples[1] = window_samples_now;

  // An empty sample count gives a zero quotient because the divisor is zero
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int lane = 0; lane < 2; lane++) begin
        remainder[lane]   <= '0;
        divisor[lane]     <= '0;
        quotient[lane]    <= '0;
        divide_step[lane] <= '0;
      end
      dividing    <= '0;
      divide_done <= '0;
    end else begin
      for (int lane = 0; lane < 2; lane++) begin
        divide_done[lane] <= 1'b0;
        if (state != TRAIN) begin
          dividing[lane] <= 1'b0;
        end else if (divide_start[lane]) begin
          remainder[lane]   <= 31'(start_outside[lane]) << 13;
          divisor[lane]     <= 31'(start_samples[lane]) << 13;
          quotient[lane]    <= '0;
          divide_step[lane] <= 4'd13;
          dividing[lane]    <= 1'b1;
        end else if (dividing[lane]) begin
          if (divisor[lane] != '0 && remainder[lane] >= divisor[lane]) begin
            remainder[lane]                    <= remainder[lane] - divisor[lane];
            quotient[lane][divide_step[lane]]  <= 1'b1;
          end
          divisor[lane] <= divisor[lane] >> 1;
          if (divide_step[lane] == 4'd0) begin
            dividing[lane]    <= 1'b0;
            divide_done[lane] <= 1'b1;
          end else begin
            divide_step[lane] <= divide_step[lane] - 4'd1;
          end
        end
      end
    end
  end

  // Sum the sub-window M_e and its square at 1/256 resolution
  logic [8:0]  sub_me;
  logic [13:0] sum_me;
  logic [21:0] sum_me_square;
  logic        evaluate;

  assign sub_me = quotient[0][12:4];

  // Snapshot the codes at the end of each window
  logic [5:0]        window_tap1;
  logic signed [4:0] window_tap2;
  logic signed [4:0] window_tap3;
  logic signed [4:0] window_tap4;
  logic signed [4:0] window_tap5;
  logic [5:0]        window_dlev;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_tap1 <= '0;
      window_tap2 <= '0;
      window_tap3 <= '0;
      window_tap4 <= '0;
      window_tap5 <= '0;
      window_dlev <= '0;
    end else if (window_end) begin
      window_tap1 <= tap1;
      window_tap2 <= tap2;
      window_tap3 <= tap3;
      window_tap4 <= tap4;
      window_tap5 <= tap5;
      window_dlev <= dlev;
    end
  end

  // Window figures, V_e in units of 2^-24
  logic [15:0] window_me;
  logic [27:0] window_ve;
  logic [27:0] sixteen_sum_square;
  logic [27:0] sum_squared;
  logic [16:0] least_next;
  logic [16:0] margin_bound;
  logic        within_margin;
  logic        best_stale;
  logic        take_window;
  logic        improved;
  logic [7:0]  quiet_next;
  logic [15:0] windows_next;
  logic        limit_reached;
  logic        settled;
  logic [2:0]  freeze_cause;
  logic [5:0]  freeze_tap1;
  logic [5:0]  freeze_dlev;
  logic [15:0] freeze_least;
  logic [8:0]  level_quarters;
  logic [8:0]  level_floor;

  logic [15:0] best_me;
  logic [27:0] best_ve;
  logic        best_valid;
  logic [15:0] plateau_me;
  logic [7:0]  quiet_windows;
  logic [15:0] window_limit_used;

  assign window_me          = 16'(quotient[1]);
  assign sixteen_sum_square = 28'({sum_me_square, 4'b0000});
  assign sum_squared        = 28'(sum_me) * 28'(sum_me);
  assign window_ve          = sixteen_sum_square - sum_squared;

  assign least_next    = (window_me < me_least) ? 17'(window_me) : 17'(me_least);
  assign margin_bound  = least_next + 17'(me_margin);
  assign within_margin = (17'(window_me) <= margin_bound);
  assign best_stale    = best_valid && (17'(best_me) > margin_bound);
  assign take_window   = within_margin && (!best_valid || best_stale || window_ve <= best_ve);

  // Training has settled when the least M_e has not dropped by more than the margin for
  // settle_windows windows in a row
  assign improved          = (17'(window_me) + 17'(me_margin) < 17'(plateau_me));
  assign quiet_next        = improved ? 8'd0 : (quiet_windows == 8'hff ? quiet_windows : quiet_windows + 8'd1);
  assign windows_next      = (windows_run == 16'hffff) ? windows_run : windows_run + 16'd1;
  assign window_limit_used = (window_limit == '0) ? 16'd1 : window_limit;
  assign limit_reached     = (windows_next >= window_limit_used);
  assign settled           = (settle_windows != '0) && (quiet_next >= settle_windows);

  // Freeze checks on the set that will be frozen
  assign freeze_tap1    = take_window ? window_tap1 : best_tap1;
  assign freeze_dlev    = take_window ? window_dlev : best_dlev;
  assign freeze_least   = least_next[15:0];
  assign level_quarters = {1'b0, freeze_dlev, 2'b00};
  assign level_floor    = {1'b0, dlev_min, 2'b00} + 9'(dither_delta);

  always_comb begin
    if (freeze_tap1 == 6'd63)
      freeze_cause = CAUSE_TAP1;
    else if (freeze_least > me_limit)
      freeze_cause = CAUSE_ME;
    else if (level_quarters < level_floor)
      freeze_cause = CAUSE_DLEV;
    else if (!settled && settle_windows != '0)
      freeze_cause = CAUSE_TIMEOUT;
    else
      freeze_cause = CAUSE_NONE;
  end

  // Sequencer
  logic too_few_ones;

  assign too_few_ones = window_end && (window_samples_now < 17'(min_ones));
  assign cal_start    = start;
  assign cal_enable   = (state == CAL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      fail_cause    <= CAUSE_NONE;
      lms_clear     <= 1'b0;
      lms_load      <= 1'b0;
      evaluate      <= 1'b0;
      sum_me        <= '0;
      sum_me_square <= '0;
      best_valid    <= 1'b0;
      best_me       <= '0;
      best_ve       <= '0;
      best_tap1     <= '0;
      best_tap2     <= '0;
      best_tap3     <= '0;
      best_tap4     <= '0;
      best_tap5     <= '0;
      best_dlev     <= '0;
      me_last       <= '0;
      me_least      <= 16'hffff;
      plateau_me    <= 16'hffff;
      quiet_windows <= '0;
      windows_run   <= '0;
      freeze_words  <= '0;
    end else begin
      lms_clear <= 1'b0;
      lms_load  <= 1'b0;

      // Count words from start to freeze
      if (busy && freeze_words != 32'hffffffff)
        freeze_words <= freeze_words + 32'd1;

      if (start) begin
        state         <= CAL;
        fail_cause    <= CAUSE_NONE;
        lms_clear     <= 1'b1;
        evaluate      <= 1'b0;
        sum_me        <= '0;
        sum_me_square <= '0;
        best_valid    <= 1'b0;
        best_me       <= '0;
        best_ve       <= '0;
        best_tap1     <= '0;
        best_tap2     <= '0;
        best_tap3     <= '0;
        best_tap4     <= '0;
        best_tap5     <= '0;
        best_dlev     <= '0;
        me_last       <= '0;
        me_least      <= 16'hffff;
        plateau_me    <= 16'hffff;
        quiet_windows <= '0;
        windows_run   <= '0;
        freeze_words  <= '0;
      end else begin
        case (state)
          CAL: begin
            if (cal_done) begin
              if (cal_failed) begin
                state      <= FAIL;
                fail_cause <= CAUSE_CAL;
              end else begin
                state <= TRAIN;
              end
            end
          end

          TRAIN: begin
            if (divide_done[0]) begin
              sum_me        <= sum_me + 14'(sub_me);
              sum_me_square <= sum_me_square + 22'(sub_me) * 22'(sub_me);
            end
            evaluate <= divide_done[1];

            if (too_few_ones) begin
              state      <= FAIL;
              fail_cause <= CAUSE_ONES;
              if (best_valid)
                lms_load <= 1'b1;
            end else if (evaluate) begin
              sum_me        <= '0;
              sum_me_square <= '0;
              windows_run   <= windows_next;
              me_last       <= window_me;
              me_least      <= least_next[15:0];
              quiet_windows <= quiet_next;
              if (improved)
                plateau_me <= window_me;

              if (take_window) begin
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

              if (settled || limit_reached) begin
                lms_load   <= 1'b1;
                fail_cause <= freeze_cause;
                state      <= (freeze_cause == CAUSE_NONE) ? RUN : FAIL;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

  assign busy    = (state == CAL) || (state == TRAIN);
  assign trained = (state == RUN);
  assign failed  = (state == FAIL);
  assign ve_best = (best_ve[27:24] != '0) ? 16'hffff : best_ve[23:8];

endmodule
