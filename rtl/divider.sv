// Serial ratio divider

module divider #(
  parameter int BITS = 14
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [16:0] numerator,
  input  logic [16:0] denominator,
  output logic        done,
  output logic [BITS-1:0] quotient
);

  // Quotient of numerator * 2^(BITS-1) / denominator for numerator <= denominator, one bit a
  // clock. A zero denominator gives a zero quotient
  logic [17:0] remainder;
  logic [16:0] divisor;
  logic [$clog2(BITS)-1:0] step;
  logic                    busy;
  logic [18:0]             difference;

  // One subtraction gives both the compare, from its borrow, and the new remainder
  assign difference = {1'b0, remainder} - {2'b00, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      step      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else if (clear) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= 18'(numerator);
        divisor   <= denominator;
        quotient  <= '0;
        step      <= ($clog2(BITS))'(BITS - 1);
        busy      <= 1'b1;
      end else if (busy) begin
        if (divisor != '0 && !difference[18]) begin
          remainder      <= difference[17:0] << 1;
          quotient[step] <= 1'b1;
        end else begin
          remainder <= remainder << 1;
        end
        if (step == '0) begin
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          step <= step - 1'b1;
        end
      end
    end
  end

endmodule
