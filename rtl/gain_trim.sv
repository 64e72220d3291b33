module gain_trim #(
  parameter int FRACTION = 10,
  parameter int GAIN_BITS = FRACTION + 3,
  parameter int NUMERATOR_BITS = 22,
  parameter int WINDOW_CYCLES = 1024,
  parameter int SPAN_CODES = 32,
  parameter int SMALLEST = 8,
  parameter int LARGEST = 51,
  parameter int INITIAL = 26,
  parameter int STEPS = 6
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic [7:0]                target,
  input  logic [4:0]                ratio,
  input  logic [7:0]                span,
  input  logic                      store,
  input  logic [NUMERATOR_BITS-1:0] quotient,
  output logic [NUMERATOR_BITS-1:0] numerator,
  output logic [7:0]                head,
  output logic [5:0]                proportional,
  output logic [GAIN_BITS-1:0]      proportional_acquire,
  output logic [GAIN_BITS-1:0]      integral_acquire,
  output logic [GAIN_BITS-1:0]      proportional_narrow,
  output logic [GAIN_BITS-1:0]      integral_narrow,
  output logic [GAIN_BITS-1:0]      proportional_track,
  output logic [GAIN_BITS-1:0]      integral_track
);

  // target is the tracking step in units of 2^-20 of the output frequency, and span the count difference
  // over SPAN_CODES fine codes in a WINDOW_CYCLES window, so the step in 1/256 LSB is
  // target * 2^-20 * WINDOW_CYCLES * floor(ratio / 4) * SPAN_CODES * 256 / span
  localparam int SCALE = WINDOW_CYCLES * SPAN_CODES / 4096;
  localparam int PRODUCT_BITS = STEPS + 8;

  logic [PRODUCT_BITS-1:0] product;
  logic [GAIN_BITS-1:0] track;
  logic saturated;

  // Only the low STEPS quotient bits are divided. The product's top bits start the remainder, and a
  // quotient that would not fit takes the top step at once, which keeps the division short enough for a
  // start from stored codes.
  assign product = PRODUCT_BITS'(target) * PRODUCT_BITS'(ratio >> 2) * PRODUCT_BITS'(SCALE) + PRODUCT_BITS'(span >> 1);
  assign head = product[PRODUCT_BITS-1:STEPS];
  assign saturated = head >= span;
  assign numerator = NUMERATOR_BITS'(product[STEPS-1:0]) << (NUMERATOR_BITS - STEPS);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      proportional <= 6'(INITIAL);
    else if (store)
      proportional <= saturated ? 6'(LARGEST) : quotient < NUMERATOR_BITS'(SMALLEST) ? 6'(SMALLEST)
                      : quotient > NUMERATOR_BITS'(LARGEST) ? 6'(LARGEST) : quotient[5:0];
  end

  // the other gears keep their ratios to the tracking gear, about 30 times in acquisition and 5 in narrowing,
  // and each integral stays near 1/26 of its proportional step
  assign track = GAIN_BITS'(proportional) << (FRACTION - 8);
  assign proportional_track = track;
  assign integral_track = GAIN_BITS'((5 * int'(track)) >> 7);
  assign proportional_narrow = GAIN_BITS'(5 * int'(track));
  assign integral_narrow = integral_track << 2;
  assign proportional_acquire = GAIN_BITS'(30 * int'(track));
  assign integral_acquire = integral_track << 4;

endmodule
