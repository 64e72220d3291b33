module freq_preset #(
  parameter int COUNT_BITS = 13,
  parameter int NUMERATOR_BITS = 22,
  parameter int SPAN_CODES = 32,
  parameter int MIDDLE = 32,
  parameter int SHORT_SHIFT = 2,
  parameter int STEPS = COUNT_BITS + $clog2(SPAN_CODES) + 1
) (
  input  logic [COUNT_BITS-1:0]     target,
  input  logic [COUNT_BITS-1:0]     count,
  input  logic                      short,
  input  logic [7:0]                span,
  input  logic [NUMERATOR_BITS-1:0] quotient,
  output logic [NUMERATOR_BITS-1:0] numerator,
  output logic [5:0]                fine
);

  logic signed [COUNT_BITS:0] error;
  logic [COUNT_BITS-1:0] size, scaled_size;
  logic [STEPS-1:0] scaled;
  logic [6:0] offset, raised, lowered;

  // the count error over the counted span gives the fine codes to move, rounded to the nearer code
  assign error = $signed({1'b0, target}) - $signed({1'b0, count});
  assign size = error < 0 ? COUNT_BITS'(-error) : COUNT_BITS'(error);

  // The span comes from a window 2^SHORT_SHIFT times the short one, so a short count's error is scaled up first.
  // An error too large to scale sends the code to a rail anyway.
  assign scaled_size = !short ? size : size >> (COUNT_BITS - SHORT_SHIFT) != 0 ? '1 : size << SHORT_SHIFT;
  assign scaled = STEPS'(scaled_size) * STEPS'(SPAN_CODES) + STEPS'(span >> 1);
  assign numerator = NUMERATOR_BITS'(scaled) << (NUMERATOR_BITS - STEPS);

  assign offset = quotient > NUMERATOR_BITS'(MIDDLE) ? 7'(MIDDLE) : quotient[6:0];
  assign raised = 7'(MIDDLE) + offset;

  assign lowered = 7'(MIDDLE) - offset;
  assign fine = error < 0 ? lowered[5:0] : raised > 7'd63 ? 6'd63 : raised[5:0];

endmodule
