// Serial ratio divider

module divider #(
  parameter int BITS  = 14,
  parameter int WIDTH = 17
) (
  input  logic             clk,
  input  logic             clear,
  input  logic             start,
  input  logic [WIDTH-1:0] numerator,
  input  logic [WIDTH-1:0] denominator,
  output logic             done,
  output logic [BITS-1:0]  quotient
);

  // Quotient of numerator * 2^(BITS-1) / denominator for numerator <= denominator, one bit a
  // clock. A zero denominator gives a zero quotient
  logic [WIDTH:0]          remainder;
  logic [WIDTH-1:0]        divisor;
  logic [$clog2(BITS)-1:0] step;
  logic                    busy;
  logic [WIDTH+1:0]        difference;

  // One subtraction gives both the compare, from its borrow, and the new remainder
  assign difference = {1'b0, remainder} - {2'b00, divisor};

  always_ff @(posedge clk) begin
    if (clear) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= (WIDTH + 1)'(numerator);
        divisor   <= denominator;
        quotient  <= '0;
        step      <= ($clog2(BITS))'(BITS - 1);
        busy      <= 1'b1;
      end else if (busy) begin
        if (divisor != '0 && !difference[WIDTH+1]) begin
          remainder      <= difference[WIDTH:0] << 1;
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
