module divider #(
  parameter int NUMERATOR_BITS = 22,
  parameter int DENOMINATOR_BITS = 8
) (
  input  logic                                clk,
  input  logic                                rst_n,
  input  logic                                start,
  input  logic [NUMERATOR_BITS-1:0]           numerator,
  input  logic [$clog2(NUMERATOR_BITS+1)-1:0] steps,
  input  logic [DENOMINATOR_BITS-1:0]         denominator,
  input  logic [DENOMINATOR_BITS-1:0]         head,
  output logic                                busy,
  output logic                                done,
  output logic [NUMERATOR_BITS-1:0]           quotient
);

  localparam int STEP_BITS = $clog2(NUMERATOR_BITS + 1);

  logic [NUMERATOR_BITS-1:0] dividend;
  logic [DENOMINATOR_BITS:0] remainder, shifted;
  logic [DENOMINATOR_BITS+1:0] difference;
  logic [STEP_BITS-1:0] left;

  assign shifted = {remainder[DENOMINATOR_BITS-1:0], dividend[NUMERATOR_BITS-1]};
  assign difference = {1'b0, shifted} - {2'b0, denominator};

  // restoring division, one quotient bit a cycle. The numerator comes left-aligned in steps bits, so
  // a short division ends early; a zero denominator gives all ones. head starts the remainder, which
  // skips the leading quotient bits when the caller knows them to be 0 (head below the denominator)
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dividend <= '0;
      remainder <= '0;
      left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      quotient <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        dividend <= numerator;
        remainder <= {1'b0, head};
        left <= steps;
        busy <= 1'b1;
        quotient <= '0;
      end else if (busy) begin
        dividend <= dividend << 1;
        if (!difference[DENOMINATOR_BITS+1]) begin
          remainder <= difference[DENOMINATOR_BITS:0];
          quotient <= {quotient[NUMERATOR_BITS-2:0], 1'b1};
        end else begin
          remainder <= shifted;
          quotient <= {quotient[NUMERATOR_BITS-2:0], 1'b0};
        end
        left <= left - 1'b1;
        if (left == STEP_BITS'(1)) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
