// PRBS7 word checker

module prbs7_chk (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        valid,
  input  logic [15:0] word,
  input  logic        clear,
  output logic        locked,
  output logic [15:0] errors
);

  localparam int LOSS_BITS = 8;

  logic [15:0] expected;
  logic [15:0] mismatch;
  logic [4:0]  mismatch_count;
  logic [16:0] error_sum;
  logic        load;

  // Take the last seven received bits as the predictor state
  assign load = valid && (!locked || mismatch_count >= 5'(LOSS_BITS));

  prbs7_gen predictor (
    .clk        (clk),
    .load       (load),
    .load_state ({word[9], word[10], word[11], word[12], word[13], word[14], word[15]}),
    .advance    (valid),
    .word       (expected)
  );

  // Count mismatched bits of the word
  assign mismatch = word ^ expected;

  // Add the mismatches in a tree of pairs
  logic [1:0] pair_count [8];
  logic [2:0] quad_count [4];
  logic [3:0] octet_count [2];

  for (genvar i = 0; i < 8; i++) begin : g_pair
    assign pair_count[i] = 2'(mismatch[2*i]) + 2'(mismatch[2*i+1]);
  end

  for (genvar i = 0; i < 4; i++) begin : g_quad
    assign quad_count[i] = 3'(pair_count[2*i]) + 3'(pair_count[2*i+1]);
  end

  for (genvar i = 0; i < 2; i++) begin : g_octet
    assign octet_count[i] = 4'(quad_count[2*i]) + 4'(quad_count[2*i+1]);
  end

  assign mismatch_count = 5'(octet_count[0]) + 5'(octet_count[1]);

  // Lock on the first word that matches, then count until cleared. A word's mismatches are
  // added to the count one word later, and a word that is not counted adds 0, so the count
  // needs no hold
  logic [4:0] counted;

  assign error_sum = {1'b0, errors} + 17'(counted);

  always_ff @(posedge clk) begin
    if (!reset_n || clear) begin
      locked  <= 1'b0;
      errors  <= '0;
      counted <= '0;
    end else begin
      counted <= (valid && locked) ? mismatch_count : 5'd0;
      errors  <= error_sum[16] ? 16'hffff : error_sum[15:0];
      if (valid) begin
        if (locked && mismatch_count >= 5'(LOSS_BITS))
          locked <= 1'b0;
        else if (!locked && mismatch_count == '0)
          locked <= 1'b1;
      end
    end
  end

endmodule
