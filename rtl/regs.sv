module regs #(
  parameter int STEP_BITS = 14,
  parameter int RATIO = 16,
  parameter int LOWEST_RATIO = 12,
  parameter int HIGHEST_RATIO = 20,
  parameter int BAND = 16,
  parameter int FINE = 32,
  parameter int SPAN = 120,
  parameter int GAIN = 96,
  parameter int TRACK_GAIN = 10,
  parameter int STEP = 88,
  parameter int WINDOW = 1,
  parameter int NARROW = 0
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 write,
  input  logic [3:0]           address,
  input  logic [7:0]           data,
  output logic [7:0]           read_data,

  input  logic                 store_band,
  input  logic [4:0]           band_value,
  input  logic                 store_fine,
  input  logic [5:0]           fine_value,
  input  logic                 store_span,
  input  logic [7:0]           span_value,
  input  logic                 store_up,
  input  logic [STEP_BITS-1:0] up_value,
  input  logic                 store_down,
  input  logic [STEP_BITS-1:0] down_value,
  input  logic                 hopped,
  input  logic                 locked,
  input  logic                 tracking,
  input  logic                 calibrated,
  input  logic                 failed,
  input  logic [5:0]           unit,
  input  logic [5:0]           proportional,

  output logic                 restart,
  output logic                 hop_enable,
  output logic                 skip_search,
  output logic                 skip_span,
  output logic                 skip_steps,
  output logic                 count_preset,
  output logic [4:0]           ratio,
  output logic [4:0]           band,
  output logic [5:0]           fine,
  output logic [7:0]           span,
  output logic [7:0]           gain,
  output logic [7:0]           track_gain,
  output logic [STEP_BITS-1:0] step_up,
  output logic [STEP_BITS-1:0] step_down,
  output logic [1:0]           lock_window,
  output logic [1:0]           narrow_length
);

  localparam logic [3:0] CONTROL = 4'd0, RATIO_ADDRESS = 4'd1, BAND_ADDRESS = 4'd2, FINE_ADDRESS = 4'd3,
                         SPAN_ADDRESS = 4'd4, GAIN_ADDRESS = 4'd5, UP_ADDRESS = 4'd6, DOWN_ADDRESS = 4'd7,
                         STATUS = 4'd8, PROPORTIONAL_ADDRESS = 4'd9, TIMING_ADDRESS = 4'd10,
                         TRACK_ADDRESS = 4'd11, UNIT_ADDRESS = 4'd12;
  localparam int STEP_SHIFT = STEP_BITS - 8;

  logic [3:0] hops;
  logic [7:0] up_quarters, down_quarters;

  assign up_quarters = step_up[STEP_BITS-1:STEP_SHIFT];
  assign down_quarters = step_down[STEP_BITS-1:STEP_SHIFT];

  // host writes win over the updates from calibration and hops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      hop_enable <= 1'b1;
      skip_search <= 1'b0;
      skip_span <= 1'b0;
      skip_steps <= 1'b0;
      count_preset <= 1'b0;
      ratio <= 5'(RATIO);
      band <= 5'(BAND);
      fine <= 6'(FINE);
      span <= 8'(SPAN);
      gain <= 8'(GAIN);
      track_gain <= 8'(TRACK_GAIN);
      step_up <= STEP_BITS'(STEP) << STEP_SHIFT;
      step_down <= STEP_BITS'(STEP) << STEP_SHIFT;
      lock_window <= 2'(WINDOW);
      narrow_length <= 2'(NARROW);
      hops <= '0;
    end else begin
      restart <= write && address == CONTROL && data[0];

      if (write && address == CONTROL)
        {count_preset, skip_steps, skip_span, skip_search, hop_enable} <= data[5:1];
      // a ratio outside the divider's range is ignored, so the register keeps the last ratio that it took
      if (write && address == RATIO_ADDRESS && data >= 8'(LOWEST_RATIO) && data <= 8'(HIGHEST_RATIO))
        ratio <= data[4:0];
      if (write && address == GAIN_ADDRESS)
        gain <= data;
      if (write && address == TRACK_ADDRESS)
        track_gain <= data;
      if (write && address == TIMING_ADDRESS)
        {narrow_length, lock_window} <= data[3:0];

      if (write && address == BAND_ADDRESS)
        band <= data[4:0];
      else if (store_band)
        band <= band_value;

      if (write && address == FINE_ADDRESS)
        fine <= data[5:0];
      else if (store_fine)
        fine <= fine_value;

      if (write && address == SPAN_ADDRESS)
        span <= data;
      else if (store_span)
        span <= span_value;

      if (write && address == UP_ADDRESS)
        step_up <= STEP_BITS'(data) << STEP_SHIFT;
      else if (store_up)
        step_up <= up_value;

      if (write && address == DOWN_ADDRESS)
        step_down <= STEP_BITS'(data) << STEP_SHIFT;
      else if (store_down)
        step_down <= down_value;

      if (restart)
        hops <= '0;
      else if (hopped)
        hops <= hops + 1'b1;
    end
  end

  always_comb begin
    case (address)
      CONTROL:              read_data = {2'b0, count_preset, skip_steps, skip_span, skip_search, hop_enable, 1'b0};
      RATIO_ADDRESS:        read_data = {3'b0, ratio};
      BAND_ADDRESS:         read_data = {3'b0, band};
      FINE_ADDRESS:         read_data = {2'b0, fine};
      SPAN_ADDRESS:         read_data = span;
      GAIN_ADDRESS:         read_data = gain;
      UP_ADDRESS:           read_data = up_quarters;
      DOWN_ADDRESS:         read_data = down_quarters;
      STATUS:               read_data = {hops, failed, calibrated, tracking, locked};
      PROPORTIONAL_ADDRESS: read_data = {2'b0, proportional};
      TIMING_ADDRESS:       read_data = {4'b0, narrow_length, lock_window};
      TRACK_ADDRESS:        read_data = track_gain;
      UNIT_ADDRESS:         read_data = {2'b0, unit};
      default:              read_data = '0;
    endcase
  end

endmodule
