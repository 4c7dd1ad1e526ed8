// PRBS7 word generator

module prbs7_gen (
  input  logic        clk,
  input  logic        load,
  input  logic [6:0]  load_state,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0] state;
  logic [6:0] next_state;
  logic       sequence_bits [23];

  // Extend the last seven bits by one word, oldest bit first
  for (genvar i = 0; i < 7; i++) begin : g_history
    assign sequence_bits[i] = state[6-i];
    assign next_state[6-i]  = sequence_bits[16+i];
  end

  for (genvar i = 0; i < 16; i++) begin : g_word
    assign sequence_bits[i+7] = sequence_bits[i] ^ sequence_bits[i+1];
    assign word[i]            = sequence_bits[i+7];
  end

  // Zero is the lock-up state, so a zero load becomes the default seed
  always_ff @(posedge clk) begin
    if (load)
      state <= (load_state == 7'd0) ? 7'h7f : load_state;
    else if (advance)
      state <= next_state;
  end

endmodule
