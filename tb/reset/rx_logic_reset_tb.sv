// rx_logic reset test

`timescale 1ps / 1ps

module rx_logic_reset_tb;

  localparam int HALF_PERIOD = 667;
  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES = 1200;
  localparam int OUTPUT_BITS = 176;
  localparam int ADDRESSES = 64;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] data;
  logic        err_e;
  logic        err_o;
  logic        reg_we;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;

  logic [62:0] tap1_t;
  logic        tap2_s, tap3_s, tap4_s, tap5_s;
  logic [14:0] tap2_t, tap3_t, tap4_t, tap5_t;
  logic [5:0]  dlev;
  logic [8:0]  trim_de, trim_do, trim_ee, trim_eo;
  logic        cal;
  logic        busy, trained, failed;
  logic [2:0]  fail_cause;
  logic [15:0] reg_rdata;

  rx_logic dut (.*);

  always #HALF_PERIOD clk = !clk;

  // Output bits and register read-back, each sticky once unknown
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] output_unknown = '0;
  logic [15:0]            register_unknown [ADDRESSES];
  int                     checked_cycles = 0;
  logic                   checking = 1'b0;

  assign outputs = {tap1_t, tap2_s, tap2_t, tap3_s, tap3_t, tap4_s, tap4_t, tap5_s, tap5_t,
                    dlev, trim_de, trim_do, trim_ee, trim_eo, cal, busy, trained, failed,
                    fail_cause};

  // Check in the middle of each cycle, away from the edges
  always @(negedge clk) begin
    if (checking) begin
      for (int i = 0; i < OUTPUT_BITS; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz)
          output_unknown[i] = 1'b1;
      for (int i = 0; i < 16; i++)
        if (reg_rdata[i] === 1'bx || reg_rdata[i] === 1'bz)
          register_unknown[reg_addr][i] = 1'b1;
      checked_cycles++;
    end
  end

  // Write one register in the next cycle
  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = value;
    @(posedge clk);
    #100;
    reg_we = 1'b0;
  endtask

  int unsigned seed = 32'd12345;
  int          unknowns;

  initial begin
    for (int a = 0; a < ADDRESSES; a++)
      register_unknown[a] = '0;

    // Hold reset with every input unknown
    $display("reset test: reset held, inputs unknown");
    rst_n     = 1'b0;
    data      = 'x;
    err_e     = 1'bx;
    err_o     = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 'x;
    reg_wdata = 'x;
    repeat (RESET_CYCLES) @(posedge clk);

    // Drive known inputs, still in reset
    $display("reset test: inputs known, reset held");
    #100;
    data      = '0;
    err_e     = 1'b0;
    err_o     = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
    repeat (RESET_CYCLES) @(posedge clk);

    // Release reset and start checking
    #100;
    rst_n    = 1'b1;
    checking = 1'b1;
    $display("reset test: reset released");
    repeat (4) @(posedge clk);
    #100;

    // Shorten calibration and windows so that training is reached
    write_register(6'h0d, 16'd4);
    write_register(6'h0c, 16'd2);
    write_register(6'h02, 16'd256);
    write_register(6'h08, 16'd0);
    write_register(6'h00, 16'd1);
    $display("reset test: start written, running %0d cycles", RUN_CYCLES);

    // Run on pseudo-random words, sweeping the read address
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      data     = 16'($urandom(seed));
      seed     = seed + 32'd1;
      err_e    = data[3];
      err_o    = data[8];
      reg_addr = 6'(cycle);
      @(posedge clk);
      #100;
      if (cycle % 300 == 299)
        $display("reset test: cycle %0d, busy %b trained %b failed %b", cycle + 1, busy, trained,
                 failed);
    end
    checking = 1'b0;

    if (checked_cycles < RUN_CYCLES)
      $fatal(1, "reset test: only %0d cycles checked", checked_cycles);

    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknowns += output_unknown[i];
    for (int a = 0; a < ADDRESSES; a++)
      for (int i = 0; i < 16; i++)
        unknowns += register_unknown[a][i];

    $display("reset test: %0d cycles checked", checked_cycles);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
