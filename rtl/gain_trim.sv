module gain_trim #(
  parameter int FRACTION = 10,
  parameter int GAIN_BITS = FRACTION + 3,
  parameter int NUMERATOR_BITS = 22,
  parameter int WINDOW_CYCLES = 1024,
  parameter int SPAN_CODES = 32,
  parameter int SMALLEST = 8,
  parameter int LARGEST = 51,
  parameter int INITIAL = 26,
  parameter int TRACK_GAIN = 10,
  parameter int STEPS = 6
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic [7:0]                target,
  input  logic [7:0]                track_gain,
  input  logic [4:0]                ratio,
  input  logic [7:0]                span,
  input  logic                      store,
  input  logic [NUMERATOR_BITS-1:0] quotient,
  output logic [NUMERATOR_BITS-1:0] numerator,
  output logic [7:0]                head,
  output logic [5:0]                unit,
  output logic [5:0]                proportional,
  output logic [GAIN_BITS-1:0]      proportional_acquire,
  output logic [GAIN_BITS-1:0]      integral_acquire,
  output logic [GAIN_BITS-1:0]      proportional_narrow,
  output logic [GAIN_BITS-1:0]      integral_narrow,
  output logic [GAIN_BITS-1:0]      proportional_track,
  output logic [GAIN_BITS-1:0]      integral_track
);

  // target is the unit step in units of 2^-20 of the output frequency, and span the count difference
  // over SPAN_CODES fine codes in a WINDOW_CYCLES window, so the unit step in 1/256 LSB is
  // target * 2^-20 * WINDOW_CYCLES * floor(ratio / 4) * SPAN_CODES * 256 / span
  localparam int SCALE = WINDOW_CYCLES * SPAN_CODES / 4096;
  localparam int PRODUCT_BITS = STEPS + 8;

  function automatic logic [5:0] limit(input int value);
    return value < SMALLEST ? 6'(SMALLEST) : value > LARGEST ? 6'(LARGEST) : 6'(value);
  endfunction

  // integral step in 1/1024 LSB, 5/128 of the proportional step rounded down
  function automatic logic [GAIN_BITS-1:0] integral(input logic [5:0] step);
    return GAIN_BITS'((20 * int'(step)) >> 7);
  endfunction

  logic [PRODUCT_BITS-1:0] product;
  logic [5:0] unit_next;
  logic [GAIN_BITS-1:0] unit_gain, unit_integral;
  logic saturated;

  // Only the low STEPS quotient bits are divided. The product's top bits start the remainder, and a
  // quotient that would not fit takes the top step at once, which keeps the division short enough for a
  // start from stored codes.
  assign product = PRODUCT_BITS'(target) * PRODUCT_BITS'(ratio >> 2) * PRODUCT_BITS'(SCALE) + PRODUCT_BITS'(span >> 1);
  assign head = product[PRODUCT_BITS-1:STEPS];
  assign saturated = head >= span;
  assign numerator = NUMERATOR_BITS'(product[STEPS-1:0]) << (NUMERATOR_BITS - STEPS);
  assign unit_next = saturated || quotient > NUMERATOR_BITS'(LARGEST) ? 6'(LARGEST) : limit(int'(quotient[5:0]));

  // The tracking step is track_gain in 1/256 LSB, limited, and is not scaled by the unit step: in tracking the
  // detector's gain follows the timing error that the fine code's own dither leaves, which is in proportion to
  // the LSB, so the tracking bandwidth follows the step in LSB and not the step in Hz (jitter budget, model
  // bench). It is taken on the edge that stores the quotient, so a write waits for the next division.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unit <= 6'(INITIAL);
      proportional <= limit(TRACK_GAIN);
    end else if (store) begin
      unit <= unit_next;
      proportional <= limit(int'(track_gain));
    end
  end

  // acquisition and narrowing keep 30 and 5 times the unit step, and each integral stays near 1/26 of its
  // proportional step. The tracking integral follows the unit step, 5/64 of it rounded up, so that it holds
  // its share of the output frequency a cycle, as a temperature ramp needs, while the tracking step holds its
  // share of an LSB
  assign unit_gain = GAIN_BITS'(unit) << (FRACTION - 8);
  assign unit_integral = integral(unit);
  assign proportional_acquire = GAIN_BITS'(30 * int'(unit_gain));
  assign integral_acquire = unit_integral << 4;
  assign proportional_narrow = GAIN_BITS'(5 * int'(unit_gain));
  assign integral_narrow = unit_integral << 2;
  assign proportional_track = GAIN_BITS'(proportional) << (FRACTION - 8);
  assign integral_track = GAIN_BITS'((5 * int'(unit) + 63) >> 6);

endmodule
