// Sign-sign LMS engine

module lms_engine (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic              load,
  input  logic [5:0]        load_tap1,
  input  logic signed [4:0] load_tap2,
  input  logic signed [4:0] load_tap3,
  input  logic signed [4:0] load_tap4,
  input  logic signed [4:0] load_tap5,
  input  logic [5:0]        load_dlev,
  input  logic              update,
  input  logic [15:9]       word,
  input  logic              err_e,
  input  logic              err_o,
  input  logic [4:0]        tap_shift,
  input  logic [4:0]        level_shift,
  output logic [5:0]        tap1,
  output logic signed [4:0] tap2,
  output logic signed [4:0] tap3,
  output logic signed [4:0] tap4,
  output logic signed [4:0] tap5,
  output logic [5:0]        dlev
);

  localparam int ACC_BITS = 23;
  localparam int COUNTERS = 6;

  typedef logic signed [ACC_BITS-1:0] acc_t;
  typedef logic signed [6:0] code_t;

  acc_t tap_limit;
  acc_t level_limit;

  assign tap_limit   = acc_t'(1) <<< tap_shift;
  assign level_limit = acc_t'(1) <<< level_shift;

  // Counters 0 to 4 are taps 1 to 5 and counter 5 is dLev
  code_t code [COUNTERS];
  code_t load_code [COUNTERS];

  assign load_code[0] = code_t'(load_tap1);
  assign load_code[1] = code_t'(load_tap2);
  assign load_code[2] = code_t'(load_tap3);
  assign load_code[3] = code_t'(load_tap4);
  assign load_code[4] = code_t'(load_tap5);
  assign load_code[5] = code_t'(load_dlev);

  for (genvar k = 0; k < COUNTERS; k++) begin : g_counter
    localparam code_t LOW  = (k == 0 || k == 5) ? code_t'(0) : code_t'(-15);
    localparam code_t HIGH = (k == 0 || k == 5) ? code_t'(63) : code_t'(15);

    acc_t  acc;
    acc_t  limit;
    logic  use_e;
    logic  use_o;
    logic  up_e;
    logic  up_o;
    acc_t  sum_e;
    acc_t  sum_o;
    acc_t  acc_middle;
    acc_t  acc_next;
    code_t code_middle;
    code_t code_next;

    // Sign of e(k) d(k-j) for a tap, of e(k) for dLev
    if (k < 5) begin : g_tap
      assign up_e  = (err_e == word[13-k]);
      assign up_o  = (err_o == word[14-k]);
      assign limit = tap_limit;
    end else begin : g_level
      assign up_e  = err_e;
      assign up_o  = err_o;
      assign limit = level_limit;
    end

    // Apply E (bit 14) before O (bit 15), in time order
    assign use_e = update && word[14];
    assign use_o = update && word[15];

    // Clear the accumulator on overflow and move the code, held at its ends
    assign sum_e       = up_e ? acc + acc_t'(1) : acc - acc_t'(1);
    assign acc_middle  = !use_e ? acc
                       : (sum_e >= limit || sum_e <= -limit) ? '0 : sum_e;
    assign code_middle = !use_e ? code[k]
                       : (sum_e >= limit && code[k] < HIGH) ? code[k] + code_t'(1)
                       : (sum_e <= -limit && code[k] > LOW) ? code[k] - code_t'(1) : code[k];

    assign sum_o       = up_o ? acc_middle + acc_t'(1) : acc_middle - acc_t'(1);
    assign acc_next    = !use_o ? acc_middle
                       : (sum_o >= limit || sum_o <= -limit) ? '0 : sum_o;
    assign code_next   = !use_o ? code_middle
                       : (sum_o >= limit && code_middle < HIGH) ? code_middle + code_t'(1)
                       : (sum_o <= -limit && code_middle > LOW) ? code_middle - code_t'(1)
                       : code_middle;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        acc     <= '0;
        code[k] <= '0;
      end else if (clear) begin
        acc     <= '0;
        code[k] <= '0;
      end else if (load) begin
        acc     <= '0;
        code[k] <= load_code[k];
      end else begin
        acc     <= acc_next;
        code[k] <= code_next;
      end
    end
  end

  assign tap1 = code[0][5:0];
  assign tap2 = code[1][4:0];
  assign tap3 = code[2][4:0];
  assign tap4 = code[3][4:0];
  assign tap5 = code[4][4:0];
  assign dlev = code[5][5:0];

endmodule
