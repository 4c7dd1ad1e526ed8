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

  localparam int COUNTERS = 6;
  localparam int TOP = 15;

  logic [5:0] code [COUNTERS];
  logic [5:0] load_code [COUNTERS];

  assign load_code[0] = load_tap1;
  assign load_code[1] = 6'(load_tap2);
  assign load_code[2] = 6'(load_tap3);
  assign load_code[3] = 6'(load_tap4);
  assign load_code[4] = 6'(load_tap5);
  assign load_code[5] = load_dlev;

  // Hold a word's samples and shifts for the sum in the next word. A clear or load drops the
  // word's samples
  logic        use_e;
  logic        use_o;
  logic        sample_e;
  logic        sample_o;
  logic [14:9] history;
  logic [3:0]  tap_shift_held;
  logic [3:0]  level_shift_held;

  always_ff @(posedge clk) begin
    use_e            <= update && word[14] && !clear && !load;
    use_o            <= update && word[15] && !clear && !load;
    sample_e         <= err_e;
    sample_o         <= err_o;
    history          <= word[14:9];
    tap_shift_held   <= tap_shift;
    level_shift_held <= level_shift;
  end

  // Place a step of one at bit 15 - shift, so that every limit sits at bit 15. With a fixed
  // shift this counts exactly as a limit of 2^shift does. A shift written while a count is held
  // rescales that count
  logic [TOP-1:0] tap_place;
  logic [TOP-1:0] level_place;

  for (genvar j = 0; j < TOP; j++) begin : g_place
    assign tap_place[j]   = (tap_shift_held == 4'(TOP - j));
    assign level_place[j] = (level_shift_held == 4'(TOP - j));
  end

  // Counters 0 to 4 are taps 1 to 5 and counter 5 is dLev
  for (genvar k = 0; k < COUNTERS; k++) begin : g_counter
    localparam int WIDTH = (k == 0 || k == 5) ? 6 : 5;
    localparam logic [WIDTH-1:0] LOW  = (k == 0 || k == 5) ? WIDTH'(0) : WIDTH'(-15);
    localparam logic [WIDTH-1:0] HIGH = (k == 0 || k == 5) ? WIDTH'(63) : WIDTH'(15);

    logic                 up_e;
    logic                 up_o;
    logic                 one;
    logic                 two;
    logic                 down;
    logic [TOP+1:0]       place_one;
    logic [TOP+1:0]       place_two;
    logic [TOP+1:0]       inject;
    logic [TOP+1:0]       carry;
    logic signed [TOP:0]  acc;
    logic signed [TOP+1:0] sum;
    logic                 low_zero;
    logic                 over;
    logic                 under;
    logic                 move_up;
    logic                 move_down;

    // Sign of e(k) d(k-j) for a tap, of e(k) for dLev
    if (k < 5) begin : g_tap
      assign up_e      = (sample_e == history[13-k]);
      assign up_o      = (sample_o == history[14-k]);
      assign place_one = {2'b0, tap_place};
      assign place_two = {1'b0, tap_place, 1'b0};
    end else begin : g_level
      assign up_e      = sample_e;
      assign up_o      = sample_o;
      assign place_one = {2'b0, level_place};
      assign place_two = {1'b0, level_place, 1'b0};
    end

    // Take both samples of a word as one signed step from -2 to +2
    assign one  = use_e != use_o;
    assign two  = use_e && use_o && (up_e == up_o);
    assign down = use_e ? !up_e : !up_o;

    // Add or take the step along one carry chain. The chain is written out because a generic
    // adder here maps to a ripple of full adders, which missed the word clock at the slow corner
    assign inject   = ({(TOP+2){one}} & place_one) | ({(TOP+2){two}} & place_two);
    assign carry[0] = inject[0];
    for (genvar j = 0; j <= TOP; j++) begin : g_bit
      assign sum[j]     = acc[j] ^ carry[j];
      assign carry[j+1] = inject[j+1] || (carry[j] && (acc[j] != down));
    end
    assign sum[TOP+1] = acc[TOP] ^ carry[TOP+1];

    // Flag a move when the sum reaches +-2^15. The sum lies between -2^16 and 2^16, so taking
    // 2^15 off either way leaves its low 15 bits as they are. A sum of exactly -2^15 moves down
    assign low_zero = !(|sum[TOP-1:0]);
    assign over     = !sum[TOP+1] && sum[TOP];
    assign under    = sum[TOP+1] && (!sum[TOP] || low_zero);

    always_ff @(posedge clk) begin
      if (clear || load) begin
        acc       <= '0;
        move_up   <= 1'b0;
        move_down <= 1'b0;
      end else begin
        acc       <= {sum[TOP+1] && !low_zero, sum[TOP-1:0]};
        move_up   <= over;
        move_down <= under;
      end
    end

    // Move the code in the word after the overflow, held at its ends
    logic [WIDTH-1:0] value;

    always_ff @(posedge clk) begin
      if (!reset_n || clear)
        value <= '0;
      else if (load)
        value <= load_code[k][WIDTH-1:0];
      else if (move_up && value != HIGH)
        value <= value + WIDTH'(1);
      else if (move_down && value != LOW)
        value <= value - WIDTH'(1);
    end

    assign code[k] = 6'(value);
  end

  assign tap1 = code[0][5:0];
  assign tap2 = code[1][4:0];
  assign tap3 = code[2][4:0];
  assign tap4 = code[3][4:0];
  assign tap5 = code[4][4:0];
  assign dlev = code[5][5:0];

endmodule
