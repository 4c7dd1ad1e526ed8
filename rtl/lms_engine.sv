// Sign-sign LMS engine

module lms_engine (
  input  logic              clk,
  input  logic              reset_n,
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
  input  logic [3:0]        tap_shift,
  input  logic [3:0]        level_shift,
  output logic [5:0]        tap1,
  output logic signed [4:0] tap2,
  output logic signed [4:0] tap3,
  output logic signed [4:0] tap4,
  output logic signed [4:0] tap5,
  output logic [5:0]        dlev
);

  // An accumulator holds |acc| < 2^shift with shift at most 15, and a step adds at most 2
  localparam int ACC_BITS = 17;
  localparam int COUNTERS = 6;

  typedef logic signed [ACC_BITS-1:0] acc_t;
  typedef logic signed [6:0] code_t;

  code_t code [COUNTERS];
  code_t load_code [COUNTERS];

  assign load_code[0] = code_t'(load_tap1);
  assign load_code[1] = code_t'(load_tap2);
  assign load_code[2] = code_t'(load_tap3);
  assign load_code[3] = code_t'(load_tap4);
  assign load_code[4] = code_t'(load_tap5);
  assign load_code[5] = code_t'(load_dlev);

  // Limits as masks, registered because the shifts are static settings
  acc_t tap_limit;
  acc_t tap_high;
  acc_t level_limit;
  acc_t level_high;

  always_ff @(posedge clk) begin
    tap_high   <= ~acc_t'(0) << tap_shift;
    level_high <= ~acc_t'(0) << level_shift;
  end

  // Take the limit as the lowest set bit of each mask
  assign tap_limit   = tap_high & ~(tap_high << 1);
  assign level_limit = level_high & ~(level_high << 1);

  // Counters 0 to 4 are taps 1 to 5 and counter 5 is dLev
  for (genvar k = 0; k < COUNTERS; k++) begin : g_counter
    localparam code_t LOW  = (k == 0 || k == 5) ? code_t'(0) : code_t'(-15);
    localparam code_t HIGH = (k == 0 || k == 5) ? code_t'(63) : code_t'(15);

    logic       up_e;
    logic       up_o;
    logic       use_e;
    logic       use_o;
    logic [2:0] step_now;
    logic [2:0] step;
    acc_t       acc;
    acc_t       limit;
    acc_t       high;
    acc_t       sum;
    logic       over;
    logic       under;
    logic       move_up;
    logic       move_down;

    // Sign of e(k) d(k-j) for a tap, of e(k) for dLev
    if (k < 5) begin : g_tap
      assign up_e  = (err_e == word[13-k]);
      assign up_o  = (err_o == word[14-k]);
      assign limit = tap_limit;
      assign high  = tap_high;
    end else begin : g_level
      assign up_e  = err_e;
      assign up_o  = err_o;
      assign limit = level_limit;
      assign high  = level_high;
    end

    // Take both samples of a word as one signed step from -2 to +2
    assign use_e = update && word[14];
    assign use_o = update && word[15];

    always_comb begin
      case ({use_e, up_e, use_o, up_o})
        4'b1111:                   step_now = 3'sd2;
        4'b1010:                   step_now = -3'sd2;
        4'b1100, 4'b0011,
        4'b1101, 4'b0111:          step_now = 3'sd1;
        4'b1000, 4'b0010,
        4'b1001, 4'b0110:          step_now = -3'sd1;
        default:                   step_now = 3'sd0;
      endcase
    end

    // Add the step and move the code when the sum reaches the limit L. The sum lies within
    // -L-1 to L+1, so L or more has a bit set at or above the limit's, and -L or less has
    // the limit's bit clear or nothing below it. An odd sum past the limit keeps its one count
    // over, so that a step of two loses nothing against counting the samples one at a time
    assign sum   = acc + acc_t'(signed'(step));
    assign over  = !sum[ACC_BITS-1] && |(sum & high);
    assign under = sum[ACC_BITS-1] && (!(|(sum & limit)) || !(|(sum & ~high)));

    // Clear the accumulator on clear or load. The sequencer holds clear through reset, so an
    // unknown sum never reaches a code
    always_ff @(posedge clk) begin
      if (clear || load) begin
        step      <= '0;
        acc       <= '0;
        move_up   <= 1'b0;
        move_down <= 1'b0;
      end else begin
        step      <= step_now;
        acc       <= over ? acc_t'(sum[0]) : under ? -acc_t'(sum[0]) : sum;
        move_up   <= over;
        move_down <= under;
      end
    end

    // Move the code in the word after the overflow, held at its ends
    always_ff @(posedge clk) begin
      if (!reset_n || clear)
        code[k] <= '0;
      else if (load)
        code[k] <= load_code[k];
      else if (move_up && code[k] != HIGH)
        code[k] <= code[k] + code_t'(1);
      else if (move_down && code[k] != LOW)
        code[k] <= code[k] - code_t'(1);
    end
  end

  assign tap1 = code[0][5:0];
  assign tap2 = code[1][4:0];
  assign tap3 = code[2][4:0];
  assign tap4 = code[3][4:0];
  assign tap5 = code[4][4:0];
  assign dlev = code[5][5:0];

endmodule
