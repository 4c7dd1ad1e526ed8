// Logic testbench top

module logic_top (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [17:0]  slice_word,
  input  logic         reg_we,
  input  logic [5:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  output logic [15:0]  reg_rdata,
  output logic [175:0] codes
);

  logic [62:0] tap1_t;
  logic [14:0] tap2_t, tap3_t, tap4_t, tap5_t;
  logic        tap2_s, tap3_s, tap4_s, tap5_s;
  logic [5:0]  dlev;
  logic [8:0]  trim_de, trim_do, trim_ee, trim_eo;
  logic        cal, busy, trained, failed;
  logic [2:0]  fail_cause;

  rx_logic dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .data       (slice_word[15:0]),
    .err_e      (slice_word[16]),
    .err_o      (slice_word[17]),
    .tap1_t     (tap1_t),
    .tap2_s     (tap2_s),
    .tap2_t     (tap2_t),
    .tap3_s     (tap3_s),
    .tap3_t     (tap3_t),
    .tap4_s     (tap4_s),
    .tap4_t     (tap4_t),
    .tap5_s     (tap5_s),
    .tap5_t     (tap5_t),
    .dlev       (dlev),
    .trim_de    (trim_de),
    .trim_do    (trim_do),
    .trim_ee    (trim_ee),
    .trim_eo    (trim_eo),
    .cal        (cal),
    .busy       (busy),
    .trained    (trained),
    .failed     (failed),
    .fail_cause (fail_cause),
    .reg_we     (reg_we),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata)
  );

  // Gather every output into one vector, so that the testbench reads it once a word
  assign codes = {fail_cause, failed, trained, busy, cal, trim_eo, trim_ee, trim_do, trim_de, dlev,
                  tap5_s, tap5_t, tap4_s, tap4_t, tap3_s, tap3_t, tap2_s, tap2_t, tap1_t};

endmodule
