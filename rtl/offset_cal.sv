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
  typedef logic signed [4:0]  word_vote_t;

  localparam trim_t TRIM_LOW  = -9'sd256;
  localparam trim_t TRIM_HIGH = 9'sd255;
  localparam vote_t VOTE_LOW  = -13'sd4095;
  localparam vote_t VOTE_HIGH = 13'sd4095;

  trim_t       trim [4];
  vote_t       vote [4];
  logic [1:0]  last_sign [4];
  logic [3:0]  converged;
  logic [3:0]  hit_end;
  logic [15:0] word_count;
  logic [8:0]  settle_count;
  logic        settling;
  logic [15:0] vote_length;

  word_vote_t  word_vote [4];
  word_vote_t  held_vote [4];
  vote_t       vote_sum [4];
  logic [3:0]  even_ones;
  logic [3:0]  odd_ones;

  // Count ones of each stream in the word
  always_comb begin
    even_ones = '0;
    odd_ones  = '0;
    for (int i = 0; i < 8; i++) begin
      even_ones = even_ones + 4'(word[2*i]);
      odd_ones  = odd_ones + 4'(word[2*i+1]);
    end
  end

  // Vote +1 for each one and -1 for each zero
  assign word_vote[0] = word_vote_t'(signed'({1'b0, even_ones})) * 2 - 8;
  assign word_vote[1] = word_vote_t'(signed'({1'b0, odd_ones})) * 2 - 8;
  assign word_vote[2] = err_e ? word_vote_t'(1) : word_vote_t'(-1);
  assign word_vote[3] = err_o ? word_vote_t'(1) : word_vote_t'(-1);

  assign vote_length = (vote_words == '0) ? 16'd1 : vote_words;
  assign settling    = (settle_count != '0);

  // Sign of each vote
  logic [3:0] vote_positive;
  logic [3:0] vote_negative;

  for (genvar s = 0; s < 4; s++) begin : g_sign
    assign vote_negative[s] = vote[s][12];
    assign vote_positive[s] = !vote[s][12] && (vote[s] != '0);
  end

  // Register each word's votes, so the sums lag the captured word by one word
  always_ff @(posedge clk) begin
    for (int s = 0; s < 4; s++)
      held_vote[s] <= word_vote[s];
  end

  // Saturate each sum at 4095, which only a data slicer's vote of more than 511 words can reach.
  // By then the sign is settled unless the slicer sits within a few counts of its threshold
  for (genvar s = 0; s < 4; s++) begin : g_sum
    logic signed [13:0] wide;

    assign wide        = 14'(vote[s]) + 14'(held_vote[s]);
    assign vote_sum[s] = (wide > 14'(VOTE_HIGH)) ? VOTE_HIGH : (wide < 14'(VOTE_LOW)) ? VOTE_LOW : vote_t'(wide);
  end

  // Each vote counts vote_length words, then takes one word to decide from the sums alone. The
  // settling blank is one word longer than settle_words to cover the vote register
  logic deciding;
  logic [8:0] settle_length;

  assign settle_length = 9'(settle_words) + 9'd1;

  always_ff @(posedge clk) begin
    if (!reset_n) begin
      for (int s = 0; s < 4; s++)
        trim[s] <= '0;
    end else if (start) begin
      for (int s = 0; s < 4; s++) begin
        trim[s]      <= '0;
        vote[s]      <= '0;
        last_sign[s] <= '0;
      end
      converged    <= '0;
      hit_end      <= '0;
      word_count   <= '0;
      settle_count <= settle_length;
      deciding     <= 1'b0;
    end else if (enable && !done) begin
      if (settling) begin
        settle_count <= settle_count - 9'd1;
      end else if (deciding) begin
        deciding     <= 1'b0;
        settle_count <= settle_length;
        for (int s = 0; s < 4; s++) begin
          vote[s] <= '0;
          if (!converged[s] && !hit_end[s]) begin
            if (vote_positive[s]) begin
              // A slicer that reads mostly ones needs a lower code
              if (last_sign[s] == 2'b01)
                converged[s] <= 1'b1;
              else if (trim[s] == TRIM_LOW)
                hit_end[s] <= 1'b1;
              else
                trim[s] <= trim[s] - trim_t'(1);
              last_sign[s] <= 2'b11;
            end else if (vote_negative[s]) begin
              if (last_sign[s] == 2'b11)
                converged[s] <= 1'b1;
              else if (trim[s] == TRIM_HIGH)
                hit_end[s] <= 1'b1;
              else
                trim[s] <= trim[s] + trim_t'(1);
              last_sign[s] <= 2'b01;
            end else begin
              converged[s] <= 1'b1;
            end
          end
        end
      end else begin
        for (int s = 0; s < 4; s++)
          vote[s] <= vote_sum[s];
        if (word_count >= vote_length - 16'd1) begin
          word_count <= '0;
          deciding   <= 1'b1;
        end else begin
          word_count <= word_count + 16'd1;
        end
      end
    end
  end

  assign done    = &(converged | hit_end);
  assign failed  = |hit_end;
  assign trim_de = trim[0];
  assign trim_do = trim[1];
  assign trim_ee = trim[2];
  assign trim_eo = trim[3];

endmodule
