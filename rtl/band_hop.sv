module band_hop #(
  parameter int CODE_BITS = 6,
  parameter int FRACTION = 10,
  parameter int BAND_BITS = 5,
  parameter int STEP_BITS = 14,
  parameter int LOW = 6,
  parameter int HIGH = 57,
  parameter int WATCH_CYCLES = 8
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          watch,
  input  logic [CODE_BITS+FRACTION-1:0] average_code,
  input  logic [BAND_BITS-1:0]          band,
  input  logic [STEP_BITS-1:0]          step_up,
  input  logic [STEP_BITS-1:0]          step_down,
  output logic                          hop,
  output logic                          up,
  output logic [CODE_BITS+FRACTION:0]   hop_shift,
  output logic [STEP_BITS-1:0]          learned_step
);

  localparam int WIDTH = CODE_BITS + FRACTION;
  localparam logic [BAND_BITS-1:0] TOP = '1;

  logic [CODE_BITS-1:0] whole;
  logic low, high, hopped_up;
  logic [$clog2(WATCH_CYCLES)-1:0] watched;
  logic [WIDTH-1:0] prior;
  logic signed [WIDTH:0] moved;

  assign whole = average_code[WIDTH-1:FRACTION];
  assign low = whole < CODE_BITS'(LOW) && band != '0;
  assign high = whole > CODE_BITS'(HIGH) && band != TOP;
  assign hop = watch && (low || high) && watched == ($bits(watched))'(WATCH_CYCLES - 1);
  assign up = high;

  // steps are kept in 1/256 LSB and the filter works in 2^-FRACTION LSB
  assign hop_shift = up ? -((WIDTH + 1)'(step_up) <<< (FRACTION - 8)) : (WIDTH + 1)'(step_down) << (FRACTION - 8);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      watched <= '0;
    else if (!watch || !(low || high) || hop)
      watched <= '0;
    else
      watched <= watched + 1'b1;
  end

  // the averaged code right before the hop, against the averaged code once the loop has taken up the
  // hop, gives the band step that the dco really made
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prior <= '0;
      hopped_up <= 1'b0;
    end else if (hop) begin
      prior <= average_code;
      hopped_up <= up;
    end
  end

  assign moved = hopped_up ? $signed({1'b0, prior}) - $signed({1'b0, average_code})
                    : $signed({1'b0, average_code}) - $signed({1'b0, prior});

  always_comb begin
    if (moved < 0)
      learned_step = '0;
    else if ((moved >>> (FRACTION - 8)) > $signed((WIDTH + 1)'({STEP_BITS{1'b1}})))
      learned_step = '1;
    else
      learned_step = STEP_BITS'(moved >>> (FRACTION - 8));
  end

endmodule
