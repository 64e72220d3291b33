module loop_filter #(
  parameter int CODE_BITS = 6,
  parameter int FRACTION = 8,
  parameter int GAIN_BITS = FRACTION + 2
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          load,
  input  logic                          enable,
  input  logic                          tracking,
  input  logic                          early,
  input  logic [CODE_BITS-1:0]          preset,
  input  logic [GAIN_BITS-1:0]          proportional_acquire,
  input  logic [GAIN_BITS-1:0]          integral_acquire,
  input  logic [GAIN_BITS-1:0]          proportional_track,
  input  logic [GAIN_BITS-1:0]          integral_track,
  output logic [CODE_BITS+FRACTION-1:0] code
);

  localparam int WIDTH = CODE_BITS + FRACTION;
  localparam int SUM_BITS = WIDTH + 2;
  localparam logic signed [SUM_BITS-1:0] TOP = (1 <<< WIDTH) - 1;

  logic [WIDTH-1:0] integral, integral_next;
  logic [GAIN_BITS-1:0] proportional_gain, integral_gain;
  logic signed [SUM_BITS-1:0] integral_step, proportional_step, integral_sum, code_sum;

  function automatic logic [WIDTH-1:0] clamp(input logic signed [SUM_BITS-1:0] value);
    if (value < 0)
      return '0;
    else if (value > TOP)
      return TOP[WIDTH-1:0];
    else
      return value[WIDTH-1:0];
  endfunction

  assign proportional_gain = tracking ? proportional_track : proportional_acquire;
  assign integral_gain = tracking ? integral_track : integral_acquire;

  // early means the dco is fast, so both paths step down
  assign integral_step = early ? -$signed(SUM_BITS'(integral_gain)) : $signed(SUM_BITS'(integral_gain));
  assign proportional_step = early ? -$signed(SUM_BITS'(proportional_gain)) : $signed(SUM_BITS'(proportional_gain));
  assign integral_sum = $signed(SUM_BITS'(integral)) + integral_step;
  assign integral_next = clamp(integral_sum);
  assign code_sum = $signed(SUM_BITS'(integral_next)) + proportional_step;

  assign code = enable ? clamp(code_sum) : integral;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integral <= '0;
    else if (load)
      integral <= {preset, {FRACTION{1'b0}}};
    else if (enable)
      integral <= integral_next;
  end

endmodule
