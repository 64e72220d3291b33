module menhir_logic #(
  parameter int FRACTION = 10,
  parameter int SETTLE_CYCLES = 8,
  parameter int BAND_SETTLE_CYCLES = 20,
  parameter int SEARCH_CYCLES = 256,
  parameter int COUNT_CYCLES = 1024,
  parameter int LOW_CODE = 16,
  parameter int HIGH_CODE = 48,
  parameter int ALIGN_CYCLES = 2,
  parameter int SHORTEST_NARROW = 16,
  parameter int NARROW_CODE = 0,
  parameter int HOP_CYCLES = 64,
  parameter int SHORTEST_WINDOW = 16,
  parameter int WINDOW_CODE = 1,
  parameter int LOCK_WINDOWS = 2,
  parameter int RAIL_CYCLES = 8,
  parameter int FEEDBACK_BITS = 8,
  parameter int COUNT_BITS = 13,
  parameter int TRACK_GAIN = 10,
  parameter int RUN_LIMIT = 32
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       count_clk,
  input  logic       early,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [4:0] band,
  output logic [5:0] fine,
  output logic [4:0] ratio,
  output logic       mmd_rst,
  output logic       locked,
  output logic       tracking,
  output logic       loop_closed,
  output logic       cal_fail,
  output logic       bias_start,
  output logic [7:0] reg_rdata
);

  localparam int GAIN_BITS = FRACTION + 3;
  localparam int WIDTH = 6 + FRACTION;
  localparam int STEP_BITS = 14;
  localparam int NUMERATOR_BITS = 22;
  localparam int GAIN_STEPS = 6;

  logic [1:0] reset_sync;
  logic ref_rst_n;

  logic restart, hop_enable, skip_search, skip_span, skip_steps, count_preset;
  logic [4:0] ratio_setting, stored_band;
  logic [5:0] stored_fine, fine_code, unit_step, proportional;
  logic [7:0] stored_span, gain_target, track_gain, span_value;
  logic [1:0] window_setting, narrow_setting, lock_window;
  logic [STEP_BITS-1:0] step_up, step_down, up_value, down_value, learned_step;
  logic store_gain, store_band, store_fine, store_span, store_up, store_down;
  logic calibrated, hop_start, hopped, learn;
  logic [4:0] home;
  logic [5:0] fine_value, average_fine;
  logic [6:0] average_rounded;
  logic lock_held, long_run, window_end;
  logic [7:0] window_early;

  logic [1:0] gear;
  logic [WIDTH-1:0] code, average_code;
  logic [FRACTION-1:0] residue;
  logic [WIDTH:0] hop_shift;
  logic slewed, holding, handover_ready, slipped, hop, hop_up;
  logic [FEEDBACK_BITS-1:0] fb_count;
  logic [COUNT_BITS-1:0] clock_count;
  logic [NUMERATOR_BITS-1:0] gain_numerator, quotient;
  logic [7:0] gain_head;
  logic [GAIN_BITS-1:0] proportional_acquire, integral_acquire, proportional_narrow, integral_narrow,
                        proportional_track, integral_track;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign ref_rst_n = reset_sync[1];

  regs #(
    .STEP_BITS(STEP_BITS),
    .TRACK_GAIN(TRACK_GAIN),
    .WINDOW(WINDOW_CODE),
    .NARROW(NARROW_CODE)
  ) regs (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .write(reg_write),
    .address(reg_addr),
    .data(reg_wdata),
    .read_data(reg_rdata),
    .store_band(store_band),
    .band_value(home),
    .store_fine(store_fine),
    .fine_value(fine_value),
    .store_span(store_span),
    .span_value(span_value),
    .store_up(store_up),
    .up_value(up_value),
    .store_down(store_down),
    .down_value(down_value),
    .hopped(hopped),
    .locked(locked),
    .tracking(tracking),
    .calibrated(calibrated),
    .failed(cal_fail),
    .unit(unit_step),
    .proportional(proportional),
    .restart(restart),
    .hop_enable(hop_enable),
    .skip_search(skip_search),
    .skip_span(skip_span),
    .skip_steps(skip_steps),
    .count_preset(count_preset),
    .ratio(ratio_setting),
    .band(stored_band),
    .fine(stored_fine),
    .span(stored_span),
    .gain(gain_target),
    .track_gain(track_gain),
    .step_up(step_up),
    .step_down(step_down),
    .lock_window(window_setting),
    .narrow_length(narrow_setting)
  );

  sequencer #(
    .COUNT_BITS(COUNT_BITS),
    .STEP_BITS(STEP_BITS),
    .NUMERATOR_BITS(NUMERATOR_BITS),
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .BAND_SETTLE_CYCLES(BAND_SETTLE_CYCLES),
    .SEARCH_CYCLES(SEARCH_CYCLES),
    .COUNT_CYCLES(COUNT_CYCLES),
    .LOW_CODE(LOW_CODE),
    .HIGH_CODE(HIGH_CODE),
    .ALIGN_CYCLES(ALIGN_CYCLES),
    .SHORTEST_NARROW(SHORTEST_NARROW),
    .HOP_CYCLES(HOP_CYCLES),
    .GAIN_STEPS(GAIN_STEPS),
    .INITIAL_WINDOW(WINDOW_CODE),
    .INITIAL_NARROW(NARROW_CODE)
  ) sequencer (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .restart(restart),
    .skip_search(skip_search),
    .skip_span(skip_span),
    .skip_steps(skip_steps),
    .count_preset(count_preset),
    .ratio_setting(ratio_setting),
    .stored_band(stored_band),
    .stored_fine(stored_fine),
    .stored_span(stored_span),
    .window_setting(window_setting),
    .narrow_setting(narrow_setting),
    .count(clock_count),
    .locked(locked),
    .slipped(slipped),
    .hop(hop),
    .hop_up(hop_up),
    .holding(holding),
    .learned_step(learned_step),
    .step_up(step_up),
    .step_down(step_down),
    .average_fine(average_fine),
    .long_run(long_run),
    .handover_ready(handover_ready),
    .window_end(window_end),
    .window_early(window_early),
    .gain_numerator(gain_numerator),
    .gain_head(gain_head),
    .band(band),
    .home(home),
    .fine_code(fine_code),
    .ratio(ratio),
    .lock_window(lock_window),
    .mmd_rst(mmd_rst),
    .loop_closed(loop_closed),
    .gear(gear),
    .tracking(tracking),
    .calibrated(calibrated),
    .failed(cal_fail),
    .quotient(quotient),
    .store_gain(store_gain),
    .store_band(store_band),
    .store_fine(store_fine),
    .fine_value(fine_value),
    .store_span(store_span),
    .span_value(span_value),
    .store_up(store_up),
    .up_value(up_value),
    .store_down(store_down),
    .down_value(down_value),
    .hop_start(hop_start),
    .hopped(hopped),
    .learn(learn),
    .bias_start(bias_start)
  );

  gain_trim #(
    .FRACTION(FRACTION),
    .NUMERATOR_BITS(NUMERATOR_BITS),
    .WINDOW_CYCLES(COUNT_CYCLES),
    .SPAN_CODES(HIGH_CODE - LOW_CODE),
    .TRACK_GAIN(TRACK_GAIN),
    .STEPS(GAIN_STEPS)
  ) gain_trim (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .target(gain_target),
    .track_gain(track_gain),
    .ratio(ratio),
    .span(stored_span),
    .store(store_gain),
    .quotient(quotient),
    .numerator(gain_numerator),
    .head(gain_head),
    .unit(unit_step),
    .proportional(proportional),
    .proportional_acquire(proportional_acquire),
    .integral_acquire(integral_acquire),
    .proportional_narrow(proportional_narrow),
    .integral_narrow(integral_narrow),
    .proportional_track(proportional_track),
    .integral_track(integral_track)
  );

  loop_filter #(
    .FRACTION(FRACTION),
    .GAIN_BITS(GAIN_BITS)
  ) loop_filter (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .load(!loop_closed),
    .enable(loop_closed),
    .gear(gear),
    .early(early),
    .long_run(long_run),
    .preset(fine_code),
    .proportional_acquire(proportional_acquire),
    .integral_acquire(integral_acquire),
    .proportional_narrow(proportional_narrow),
    .integral_narrow(integral_narrow),
    .proportional_track(proportional_track),
    .integral_track(integral_track),
    .hop(hop_start),
    .hop_shift(hop_shift),
    .code(code),
    .average_code(average_code),
    .slewed(slewed),
    .holding(holding),
    .handover_ready(handover_ready),
    .residue(residue)
  );

  dsm #(
    .FRACTION(FRACTION)
  ) dsm (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .code(code),
    .fine(fine),
    .residue(residue)
  );

  band_hop #(
    .FRACTION(FRACTION),
    .STEP_BITS(STEP_BITS),
    .WATCH_CYCLES(RAIL_CYCLES)
  ) band_hop (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .watch(loop_closed && slewed && hop_enable),
    .average_code(average_code),
    .band(band),
    .step_up(step_up),
    .step_down(step_down),
    .hop(hop),
    .up(hop_up),
    .hop_shift(hop_shift),
    .learned_step(learned_step)
  );

  // both divided clocks are stopped while mmd_rst is high, so the raw reset is released safely in
  // their domains
  clock_count #(
    .BITS(FEEDBACK_BITS)
  ) feedback_count (
    .clock(fb_clk),
    .clock_rst_n(rst_n),
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .count(fb_count)
  );

  clock_count #(
    .BITS(COUNT_BITS)
  ) count_clock (
    .clock(count_clk),
    .clock_rst_n(rst_n),
    .ref_clk(ref_clk),
    .rst_n(ref_rst_n),
    .count(clock_count)
  );

  // lock windows start once the closing slew is over, so that its run of one sign cannot spoil the first window
  lock_detect #(
    .SHORTEST(SHORTEST_WINDOW),
    .WINDOWS(LOCK_WINDOWS),
    .RAIL_CYCLES(RAIL_CYCLES),
    .COUNT_BITS(FEEDBACK_BITS)
  ) lock_detect (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(loop_closed && slewed),
    .length(lock_window),
    .early(early),
    .fine(fine),
    .fb_count(fb_count),
    .locked(lock_held),
    .slipped(slipped),
    .window_ended(window_end),
    .window_early(window_early)
  );

  // the lock flag falls on the edge that opens the loop, so that a status read after a restart never shows lock
  assign locked = lock_held && loop_closed;

  // runs of same-sign decisions, for the hop's integral hold and its band-step learning
  run_length #(
    .LIMIT(RUN_LIMIT)
  ) run_length (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(loop_closed),
    .early(early),
    .long_run(long_run)
  );

  // the averaged code rounded to a fine code, which a hop stores with its band
  assign average_rounded = 7'(average_code[WIDTH-1:FRACTION]) + 7'(average_code[FRACTION-1]);
  assign average_fine = average_rounded[6] ? 6'd63 : average_rounded[5:0];

endmodule
