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
  // clock, most significant first. A zero denominator gives a zero quotient
  logic [WIDTH:0]          remainder;
  logic [WIDTH-1:0]        divisor;
  logic [$clog2(BITS)-1:0] step;
  logic                    busy;
  logic                    fits;
  logic [WIDTH+1:0]        difference;

  // One subtraction gives both the compare, from its borrow, and the new remainder
  assign difference = {1'b0, remainder} - {2'b00, divisor};
  assign fits       = (divisor != '0) && !difference[WIDTH+1];

  always_ff @(posedge clk) begin
    if (clear) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= busy && (step == '0);
      if (start) begin
        step <= ($clog2(BITS))'(BITS - 1);
        busy <= 1'b1;
      end else if (busy) begin
        step <= step - 1'b1;
        if (step == '0)
          busy <= 1'b0;
      end
    end
  end

  // Shift each quotient bit in from the right. The quotient is valid only while done is asserted,
  // because the datapath runs on between divides
  always_ff @(posedge clk) begin
    quotient <= {quotient[BITS-2:0], fits};
    if (start) begin
      remainder <= (WIDTH + 1)'(numerator);
      divisor   <= denominator;
    end else begin
      remainder <= (fits ? difference[WIDTH:0] : remainder) << 1;
    end
  end

endmodule
