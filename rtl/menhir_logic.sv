module menhir_logic #(
  parameter int FRACTION = 8,
  parameter int PROPORTIONAL_ACQUIRE = 768,
  parameter int INTEGRAL_ACQUIRE = 16,
  parameter int PROPORTIONAL_NARROW = 128,
  parameter int INTEGRAL_NARROW = 4,
  parameter int PROPORTIONAL_TRACK = 26,
  parameter int INTEGRAL_TRACK = 1,
  parameter int RATIO = 16,
  parameter int SETTLE_CYCLES = 8,
  parameter int ALIGN_CYCLES = 2,
  parameter int NARROW_CYCLES = 16,
  parameter int LOCK_WINDOW = 32,
  parameter int LOCK_WINDOWS = 2,
  parameter int RAIL_CYCLES = 8,
  parameter int COUNT_BITS = 6
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic [4:0] preset_band,
  input  logic [5:0] preset_fine,
  output logic [4:0] band,
  output logic [5:0] fine,
  output logic [4:0] ratio,
  output logic       mmd_rst,
  output logic       locked,
  output logic       tracking,
  output logic       loop_closed
);

  localparam int GAIN_BITS = FRACTION + 2;

  logic [1:0] reset_sync;
  logic ref_rst_n;
  logic [6+FRACTION-1:0] code;
  logic [1:0] gear;
  logic [COUNT_BITS-1:0] fb_count;
  logic slewed;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ref_rst_n = reset_sync[1];
  assign ratio = 5'(RATIO);

  sequencer #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .ALIGN_CYCLES(ALIGN_CYCLES),
    .NARROW_CYCLES(NARROW_CYCLES)
  ) sequencer (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .preset_band(preset_band),
    .locked(locked),
    .band(band),
    .mmd_rst(mmd_rst),
    .loop_closed(loop_closed),
    .gear(gear),
    .tracking(tracking)
  );

  loop_filter #(
    .FRACTION(FRACTION)
  ) loop_filter (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .load(mmd_rst),
    .enable(loop_closed),
    .gear(gear),
    .early(early),
    .preset(preset_fine),
    .proportional_acquire(GAIN_BITS'(PROPORTIONAL_ACQUIRE)),
    .integral_acquire(GAIN_BITS'(INTEGRAL_ACQUIRE)),
    .proportional_narrow(GAIN_BITS'(PROPORTIONAL_NARROW)),
    .integral_narrow(GAIN_BITS'(INTEGRAL_NARROW)),
    .proportional_track(GAIN_BITS'(PROPORTIONAL_TRACK)),
    .integral_track(GAIN_BITS'(INTEGRAL_TRACK)),
    .code(code),
    .slewed(slewed)
  );

  dsm #(
    .FRACTION(FRACTION)
  ) dsm (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .code(code),
    .fine(fine)
  );

  // fb_clk is stopped while mmd_rst is high, so the raw reset is released
  // safely in its domain
  feedback_count #(
    .BITS(COUNT_BITS)
  ) feedback_count (
    .fb_clk(fb_clk),
    .fb_rst_n(rst_n),
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .count(fb_count)
  );

  // lock windows start once the closing slew is over, so that its run of one sign cannot spoil the first window
  lock_detect #(
    .WINDOW(LOCK_WINDOW),
    .WINDOWS(LOCK_WINDOWS),
    .RAIL_CYCLES(RAIL_CYCLES),
    .COUNT_BITS(COUNT_BITS)
  ) lock_detect (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(loop_closed && slewed),
    .early(early),
    .fine(fine),
    .fb_count(fb_count),
    .locked(locked)
  );

endmodule
