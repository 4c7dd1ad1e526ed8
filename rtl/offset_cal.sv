// Slicer offset calibration

module offset_cal (
  input  logic              clk,
  input  logic              reset_n,
  input  logic              start,
  input  logic              enable,
  input  logic [15:0]       word,
  input  logic              err_e,
  input  logic              err_o,
  input  logic [15:0]       vote_words,
  input  logic [7:0]        settle_words,
  output logic signed [8:0] trim_de,
  output logic signed [8:0] trim_do,
  output logic signed [8:0] trim_ee,
  output logic signed [8:0] trim_eo,
  output logic              done,
  output logic              failed
);

  typedef logic signed [8:0]  trim_t;
  typedef logic signed [12:0] vote_t;

  localparam vote_t VOTE_LOW  = -13'sd4095;
  localparam vote_t VOTE_HIGH = 13'sd4095;

  trim_t       trim [4];
  logic [3:0]  searching;
  logic        hit_end;
  logic [8:0]  steps;
  logic [15:0] word_count;
  logic [8:0]  settle_count;
  logic [8:0]  settle_length;
  logic        settling;
  logic        deciding;

  // Count ones of each stream in the word
  logic [3:0] even_ones;
  logic [3:0] odd_ones;

  always_comb begin
    even_ones = '0;
    odd_ones  = '0;
    for (int i = 0; i < 8; i++) begin
      even_ones = even_ones + 4'(word[2*i]);
      odd_ones  = odd_ones + 4'(word[2*i+1]);
    end
  end

  // Register each word's counts, so the sums lag the captured word by one word
  logic [3:0] held_ones [2];
  logic [1:0] held_error;

  always_ff @(posedge clk) begin
    held_ones[0] <= even_ones;
    held_ones[1] <= odd_ones;
    held_error   <= {err_o, err_e};
  end

  // Each vote adds +1 for every one and -1 for every zero and saturates at 4095, which only a data
  // slicer's vote of more than 511 words can reach. By then the sign is settled unless the slicer
  // sits within a few counts of its threshold. The votes are cleared while settling and run on
  // unread in the deciding word and after calibration, so they need no hold
  vote_t      vote [4];
  logic [3:0] vote_positive;
  logic [3:0] vote_negative;

  // Sum the data slicers' votes
  for (genvar s = 0; s < 2; s++) begin : g_data_vote
    logic signed [13:0] wide;

    assign wide = 14'(vote[s]) + 14'(signed'({1'b0, held_ones[s], 1'b0})) - 14'sd8;

    always_ff @(posedge clk) begin
      if (start || settling)
        vote[s] <= '0;
      else
        vote[s] <= (wide > 14'(VOTE_HIGH)) ? VOTE_HIGH : (wide < 14'(VOTE_LOW)) ? VOTE_LOW : vote_t'(wide);
    end
  end

  // Count the error slicers' votes up and down
  for (genvar s = 2; s < 4; s++) begin : g_error_vote
    always_ff @(posedge clk) begin
      if (start || settling)
        vote[s] <= '0;
      else if (held_error[s-2] && vote[s] != VOTE_HIGH)
        vote[s] <= vote[s] + vote_t'(1);
      else if (!held_error[s-2] && vote[s] != VOTE_LOW)
        vote[s] <= vote[s] - vote_t'(1);
    end
  end

  for (genvar s = 0; s < 4; s++) begin : g_sign
    assign vote_negative[s] = vote[s][12];
    assign vote_positive[s] = !vote[s][12] && (vote[s] != '0);
  end

  // A slicer that is still searching has stepped at every decision in one direction, so its code is
  // plus or minus the count of decisions. The count thus gives every slicer's next code and both
  // ends: a step down goes to -(steps + 1), which is ~steps, and a step up to steps + 1
  trim_t      step_down;
  trim_t      step_up;
  logic       low_end;
  logic       high_end;
  logic [3:0] turned;
  logic [3:0] stepping;
  logic [3:0] stopping;

  assign step_down = trim_t'(~steps);
  assign step_up   = trim_t'(steps + 9'd1);
  assign low_end   = steps[8];
  assign high_end  = (steps == 9'd255);

  for (genvar s = 0; s < 4; s++) begin : g_step
    assign turned[s]   = (steps != '0) && (vote_positive[s] ? !trim[s][8] : trim[s][8]);
    assign stepping[s] = searching[s] && (vote_positive[s] || vote_negative[s]) && !turned[s];
    assign stopping[s] = stepping[s] && (vote_positive[s] ? low_end : high_end);
  end

  // Settle for one word more than settle_words
  assign settle_length = 9'(settle_words) + 9'd1;
  assign settling      = (settle_count != '0);

  // Count the words of a vote. The count starts at 1, so it meets vote_words directly and a setting
  // of 0 acts as 1
  always_ff @(posedge clk) begin
    if (start || settling)
      word_count <= 16'd1;
    else
      word_count <= word_count + 16'd1;
  end

  // Each vote counts vote_words words, then takes one word to decide from the sums alone. The
  // extra settling word covers the vote register
  always_ff @(posedge clk) begin
    if (!reset_n) begin
      for (int s = 0; s < 4; s++)
        trim[s] <= '0;
    end else if (start) begin
      for (int s = 0; s < 4; s++)
        trim[s] <= '0;
      searching    <= '1;
      hit_end      <= 1'b0;
      steps        <= '0;
      settle_count <= settle_length;
      deciding     <= 1'b0;
    end else if (enable && !done) begin
      if (settling) begin
        settle_count <= settle_count - 9'd1;
      end else if (deciding) begin
        // A slicer that reads mostly ones needs a lower code. A tie or a turn ends its search
        deciding     <= 1'b0;
        settle_count <= settle_length;
        steps        <= steps + 9'd1;
        for (int s = 0; s < 4; s++)
          if (stepping[s] && !stopping[s])
            trim[s] <= vote_positive[s] ? step_down : step_up;
        searching <= stepping & ~stopping;
        hit_end   <= hit_end || (stopping != '0);
      end else if (word_count >= vote_words) begin
        deciding <= 1'b1;
      end
    end
  end

  assign done    = (searching == '0);
  assign failed  = hit_end;
  assign trim_de = trim[0];
  assign trim_do = trim[1];
  assign trim_ee = trim[2];
  assign trim_eo = trim[3];

endmodule
