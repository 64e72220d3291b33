`timescale 1ns / 1ps

module unit_test;

  localparam real REF_PERIOD = 4.0;
  localparam int FRACTION = 10;
  localparam int WIDTH = 6 + FRACTION;
  localparam int TOP_CODE = (64 << FRACTION) - 1;

  int errors = 0;
  logic clk = 1'b0;
  logic rst_n;

  always #(REF_PERIOD / 2) clk = ~clk;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL %0t: %s", $time, message);
    end
  endtask

  // dsm
  logic [WIDTH-1:0] dsm_code = '0;
  logic [5:0] dsm_fine;

  dsm #(.FRACTION(FRACTION)) modulator (.clk(clk), .rst_n(rst_n), .code(dsm_code), .fine(dsm_fine));

  task automatic test_dsm(input int code, input int cycles);
    longint total = 0;
    longint error;
    @(negedge clk) dsm_code = WIDTH'(code);
    @(negedge clk);
    repeat (cycles) begin
      @(negedge clk);
      total += dsm_fine;
    end
    // the fraction above code 63 is lost to saturation
    error = total * 1024 - longint'(cycles) * (code > (63 << FRACTION) ? 63 << FRACTION : code);
    check(error <= 1024 && error >= -1024, $sformatf("dsm mean for code %0d off by %0d/1024", code, error));
  endtask

  // loop filter
  logic filter_load = 1'b0, filter_enable = 1'b0, filter_early = 1'b0, filter_hop = 1'b0;
  logic [1:0] filter_gear = 2'd0;
  logic [5:0] filter_preset = '0;
  logic [WIDTH:0] filter_shift = '0;
  logic [WIDTH-1:0] filter_code, filter_average;
  logic filter_slewed, filter_holding, filter_ready;
  logic filter_long_run = 1'b0;
  logic [FRACTION-1:0] filter_residue = '0;
  localparam int MEAN_CYCLES = 32;

  loop_filter #(.FRACTION(FRACTION)) filter (
    .clk(clk),
    .rst_n(rst_n),
    .load(filter_load),
    .enable(filter_enable),
    .gear(filter_gear),
    .early(filter_early),
    .long_run(filter_long_run),
    .preset(filter_preset),
    .proportional_acquire(13'd3072),
    .integral_acquire(13'd64),
    .proportional_narrow(13'd512),
    .integral_narrow(13'd16),
    .proportional_track(13'd104),
    .integral_track(13'd4),
    .hop(filter_hop),
    .hop_shift(filter_shift),
    .code(filter_code),
    .average_code(filter_average),
    .slewed(filter_slewed),
    .holding(filter_holding),
    .handover_ready(filter_ready),
    .residue(filter_residue)
  );

  task automatic filter_start(input logic [1:0] gear, input logic [5:0] preset);
    @(negedge clk);
    filter_gear = gear;
    filter_enable = 1'b0;
    filter_load = 1'b1;
    filter_preset = preset;
    @(negedge clk);
    filter_load = 1'b0;
    filter_enable = 1'b1;
  endtask

  task automatic test_filter_step(input logic [1:0] gear, input int proportional, input int integral);
    int start = 32 << FRACTION;
    filter_start(gear, 6'd32);
    filter_early = 1'b1;
    #0.1;
    // the integral holds until the first sign change after closure
    check(filter_code == start - proportional, $sformatf("early step in gear %0d gives %0d", gear, filter_code));
    @(negedge clk);
    filter_early = 1'b0;
    #0.1;
    check(filter_code == start + integral + proportional, $sformatf("late step in gear %0d gives %0d", gear, filter_code));
    @(negedge clk);
    #0.1;
    check(filter_code == start + 2 * integral + proportional, $sformatf("integral in gear %0d gives %0d", gear, filter_code));
  endtask

  task automatic test_filter_rails();
    filter_start(2'd0, 6'd0);
    filter_early = 1'b1;
    repeat (100) begin
      @(negedge clk);
      check(filter_code == 0, "filter below the bottom rail");
    end
    filter_early = 1'b0;
    #0.1;
    check(filter_code == 64 + 3072, "integral wound up at the bottom rail");
    filter_start(2'd0, 6'd63);
    repeat (100) begin
      @(negedge clk);
      check(filter_code == TOP_CODE, "filter off the top rail");
    end
  endtask

  // a hop moves the integral and the average by the shift, and the integral then waits out the drag
  task automatic test_filter_hop();
    int integral_before, average_before;
    filter_start(2'd2, 6'd40);
    repeat (40) begin
      @(negedge clk);
      filter_early = ~filter_early;
    end
    check(!filter_holding, "filter holding before the hop");
    integral_before = filter.integral;
    average_before = filter_average;
    filter_hop = 1'b1;
    filter_shift = -(WIDTH + 1)'(22 << FRACTION);
    filter_early = 1'b1;
    @(negedge clk);
    filter_gear = 2'd0;
    filter_hop = 1'b0;
    filter_shift = '0;
    check(int'(filter.integral) - integral_before + (22 << FRACTION) <= 4 && int'(filter.integral) - integral_before + (22 << FRACTION) >= -4,
          $sformatf("hop moved the integral by %0d", int'(filter.integral) - integral_before));
    check(int'(filter_average) - average_before + (22 << FRACTION) <= 64 && int'(filter_average) - average_before + (22 << FRACTION) >= -64,
          $sformatf("hop moved the average by %0d", int'(filter_average) - average_before));
    check(filter_holding && filter_slewed, "no hold after the hop, or the closing slew forgotten");

    // a run of one sign, then a sign change: the integral and average stay put for the whole run
    integral_before = filter.integral;
    average_before = filter_average;
    repeat (20) @(negedge clk);
    check(filter.integral == integral_before && filter_average == average_before, "integral or average moved in the drag");
    filter_early = 1'b0;
    @(negedge clk);
    @(negedge clk);
    check(!filter_holding && filter.integral != integral_before, "integral still held after the sign change");

    // a sign change inside the quiet cycles does not end the hold, and the hold ends at 64 cycles
    filter_hop = 1'b1;
    @(negedge clk);
    filter_hop = 1'b0;
    filter_early = 1'b1;
    @(negedge clk);
    filter_early = 1'b0;
    repeat (3) @(negedge clk);
    check(filter_holding, "hold ended inside the quiet cycles");
    repeat (70) @(negedge clk);
    check(!filter_holding, "hold longer than 64 cycles");

    // a long run of one sign ends the hold before its 64 cycles
    filter_hop = 1'b1;
    @(negedge clk);
    filter_hop = 1'b0;
    filter_early = 1'b1;
    repeat (20) @(negedge clk);
    check(filter_holding, "hold ended in a run of one sign with no long run seen");
    filter_long_run = 1'b1;
    @(negedge clk);
    filter_long_run = 1'b0;
    @(negedge clk);
    check(!filter_holding, "hold kept through a long run");
    filter_enable = 1'b0;
  endtask


  // The hand-over: in a limit cycle of `early_cycles` early and `late_cycles` late decisions, the filter's mean is
  // the rounded mean code of the window from one turn from late to early to the first turn at least 16 cycles
  // later, summed here from the codes that the filter puts out; it is ready only at a sign change, and a shift into
  // a narrower gear loads it into the integral, where the exponential average stands apart from it.
  task automatic test_filter_handover(input int early_cycles, input int late_cycles);
    int period, sum, count, expected, pending, due, valid_seen, ready_off_change, code_now, residue_now, cycles;
    bit open, turned, previous, now_early;
    period = early_cycles + late_cycles;
    filter_start(2'd1, 6'd30);
    filter_early = 1'b0;
    open = 1'b0;
    turned = 1'b0;
    sum = 0;
    count = 0;
    expected = -1;
    pending = -1;
    due = -1;
    valid_seen = 0;
    ready_off_change = 0;
    previous = 1'b0;
    cycles = 40 * period + 100;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      if (cycle == due) begin
        check(filter.mean_valid && int'(filter.mean_code) == pending,
              $sformatf("hand-over mean %0d (valid %0d) against %0d from the window", filter.mean_code,
                        filter.mean_valid, pending));
        expected = pending;
        valid_seen++;
      end
      now_early = cycle % period < early_cycles;
      filter_early = now_early;
      // the modulator's carried fraction, uneven from cycle to cycle
      residue_now = (cycle * 389 + 123) % 1024;
      filter_residue = FRACTION'(residue_now);
      #0.1;
      code_now = int'(filter_code);
      if (filter_ready && now_early == previous)
        ready_off_change++;
      if (now_early && !previous && !turned) begin
        // the gear's first turn opens no window
        turned = 1'b1;
      end else if (now_early && !previous && (!open || count >= MEAN_CYCLES)) begin
        if (open) begin
          pending = (sum - residue_now + count / 2) / count;
          due = cycle + 9;
        end
        open = 1'b1;
        sum = code_now + residue_now;
        count = 1;
      end else if (open) begin
        sum += code_now;
        count++;
      end
      previous = now_early;
    end
    check(valid_seen >= 3 && ready_off_change == 0,
          $sformatf("%0d means checked, hand-over ready %0d times away from a sign change", valid_seen,
                    ready_off_change));
    check(int'(filter_average) != expected, "the exponential average equals the window's mean, so the test shows nothing");
    // the shift: the gear changes on the edge after a ready sign change
    for (int cycle = cycles; cycle < cycles + 4 * period + 100 && !filter_ready; cycle++) begin
      @(negedge clk);
      filter_early = cycle % period < early_cycles;
      #0.1;
    end
    check(filter_ready, "hand-over never ready at a sign change");
    expected = filter.mean_code;
    filter_gear = 2'd2;
    @(negedge clk);
    check(int'(filter.integral) == expected, $sformatf("tracking integral %0d after the shift, mean %0d",
                                                       filter.integral, expected));
    check(!filter.mean_valid, "mean kept across the gear change");
    filter_enable = 1'b0;
    filter_gear = 2'd0;
  endtask

  // run length: a run of 32 same-sign decisions is long, 31 is not, and a sign change or an open loop ends it
  logic run_enable = 1'b0, run_early = 1'b0, run_long;

  run_length #(.LIMIT(32)) runs (
    .clk(clk),
    .rst_n(rst_n),
    .enable(run_enable),
    .early(run_early),
    .long_run(run_long)
  );

  task automatic test_run(input int length, input bit sign);
    int first;
    @(negedge clk);
    run_enable = 1'b1;
    run_early = ~sign;
    @(negedge clk);
    run_early = sign;
    first = -1;
    for (int cycle = 1; cycle <= length; cycle++) begin
      @(negedge clk);
      if (run_long && first < 0)
        first = cycle;
    end
    check(length < 32 ? first < 0 : first == 32,
          $sformatf("run of %0d signs %0d: long after %0d decisions", length, sign, first));
    run_early = ~sign;
    @(negedge clk);
    check(!run_long, "long run kept after a sign change");
    run_early = sign;
    repeat (40) @(negedge clk);
    check(run_long, "no long run after 40 decisions");
    run_enable = 1'b0;
    @(negedge clk);
    check(!run_long, "long run kept with the loop open");
    repeat (100) begin
      run_enable = 1'b1;
      run_early = ~run_early;
      @(negedge clk);
      check(!run_long, "long run in alternating signs");
    end
    run_enable = 1'b0;
  endtask

  // a run far past the limit stays long on every decision and the count holds at the limit instead of wrapping
  task automatic test_run_saturates(input int length);
    int short_cycles = 0;
    @(negedge clk);
    run_enable = 1'b1;
    run_early = 1'b0;
    @(negedge clk);
    run_early = 1'b1;
    for (int cycle = 1; cycle <= length; cycle++) begin
      @(negedge clk);
      if (cycle >= 32 && !run_long)
        short_cycles++;
    end
    check(short_cycles == 0 && runs.length == 6'd32,
          $sformatf("run of %0d: not long on %0d decisions past 32, count %0d", length, short_cycles, runs.length));
    run_early = 1'b0;
    @(negedge clk);
    check(!run_long && runs.length == 6'd1, $sformatf("count %0d after a sign change ended a saturated run",
                                                       runs.length));
    run_enable = 1'b0;
  endtask

  // divider
  logic divide_start = 1'b0, divide_busy, divide_done;
  logic [21:0] divide_numerator = '0, divide_quotient;
  logic [4:0] divide_steps = 5'd22;
  logic [7:0] divide_denominator = '0, divide_head = '0;

  divider division (
    .clk(clk),
    .rst_n(rst_n),
    .start(divide_start),
    .numerator(divide_numerator),
    .steps(divide_steps),
    .denominator(divide_denominator),
    .head(divide_head),
    .busy(divide_busy),
    .done(divide_done),
    .quotient(divide_quotient)
  );

  task automatic test_divide(input int numerator, input int denominator, input int steps, input int head = 0);
    int cycles = 0;
    longint expected;
    @(negedge clk);
    divide_numerator = 22'(numerator << (22 - steps));
    divide_denominator = 8'(denominator);
    divide_head = 8'(head);
    divide_steps = 5'(steps);
    divide_start = 1'b1;
    @(negedge clk);
    divide_start = 1'b0;
    while (!divide_done && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    expected = denominator == 0 ? (1 << steps) - 1 : ((longint'(head) << steps) + numerator) / denominator;
    check(divide_done && cycles == steps, $sformatf("division of %0d took %0d cycles", numerator, cycles + 1));
    check(divide_quotient == 22'(expected), $sformatf("(%0d << %0d) + %0d over %0d gives %0d, not %0d", head, steps,
                                                      numerator, denominator, divide_quotient, expected));
  endtask

  // count window
  logic window_start = 1'b0, window_cancel = 1'b0, window_long = 1'b0, window_done;
  logic [12:0] window_count = '0, window_result;
  int window_rate = 3;

  count_window window (
    .clk(clk),
    .rst_n(rst_n),
    .start(window_start),
    .cancel(window_cancel),
    .long(window_long),
    .count(window_count),
    .done(window_done),
    .result(window_result)
  );

  always @(posedge clk) window_count <= window_count + 13'(window_rate);

  task automatic test_window(input bit long, input int rate);
    int cycles = 0;
    int expected;
    @(negedge clk);
    window_rate = rate;
    window_long = long;
    window_start = 1'b1;
    @(negedge clk);
    window_start = 1'b0;
    while (!window.counting && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    check(cycles == 20, $sformatf("window opened %0d cycles after its start", cycles));
    while (!window_done && cycles < 2000) begin
      @(negedge clk);
      cycles++;
    end
    expected = rate * (long ? 1024 : 256);
    check(window_result == 13'(expected), $sformatf("window counted %0d, not %0d", window_result, expected));
  endtask

  // a cancel in the settling wait or in the count ends the window with no result
  task automatic test_window_cancel(input int wait_cycles);
    int dones = 0;
    @(negedge clk);
    window_long = 1'b0;
    window_start = 1'b1;
    @(negedge clk);
    window_start = 1'b0;
    repeat (wait_cycles) @(negedge clk);
    window_cancel = 1'b1;
    @(negedge clk);
    window_cancel = 1'b0;
    repeat (300) begin
      @(negedge clk);
      dones += window_done;
    end
    check(dones == 0 && !window.counting, $sformatf("window cancelled after %0d cycles still counts", wait_cycles));
  endtask

  // band search over a table of counts, which rises by 20 a band from 100 at band 0
  logic search_start = 1'b0, search_step = 1'b0, search_counting, search_done, search_failed, search_slow;
  logic [12:0] search_count = '0, search_target = '0;
  logic [4:0] search_trial, search_chosen;
  int search_table[32];

  band_search search (
    .clk(clk),
    .rst_n(rst_n),
    .start(search_start),
    .step(search_step),
    .count(search_count),
    .target(search_target),
    .trial(search_trial),
    .counting(search_counting),
    .done(search_done),
    .failed(search_failed),
    .too_slow(search_slow),
    .chosen(search_chosen)
  );

  task automatic test_search(input int target, input int chosen, input bit failed, input bit slow, input int trials);
    int counted = 0;
    @(negedge clk);
    search_target = 13'(target);
    search_start = 1'b1;
    @(negedge clk);
    search_start = 1'b0;
    while (!search_done && counted < 10) begin
      check(search_counting, "search neither counting nor done");
      search_count = 13'(search_table[search_trial]);
      search_step = 1'b1;
      @(negedge clk);
      search_step = 1'b0;
      counted++;
      @(negedge clk);
      @(negedge clk);
    end
    check(search_done && search_chosen == chosen && search_failed == failed && search_slow == slow && counted == trials,
          $sformatf("target %0d: band %0d, failed %0d, slow %0d after %0d counts", target, search_chosen, search_failed, search_slow, counted));
  endtask

  // frequency preset on the divider's quotient
  logic [12:0] preset_target = '0, preset_count = '0;
  logic preset_short = 1'b0;
  logic [7:0] preset_span = '0;
  logic [21:0] preset_numerator;
  logic [5:0] preset_fine;
  int preset_quotient;

  freq_preset preset (
    .target(preset_target),
    .count(preset_count),
    .short(preset_short),
    .span(preset_span),
    .quotient(22'(preset_quotient)),
    .numerator(preset_numerator),
    .fine(preset_fine)
  );

  // span 120 counts over 32 codes in a long window, so 3.75 counts a code there and 0.9375 in a short one
  task automatic test_preset(input int target, input int count, input int fine, input bit short = 1'b0);
    preset_target = 13'(target);
    preset_count = 13'(count);
    preset_short = short;
    preset_span = 8'd120;
    #0.1;
    preset_quotient = (preset_numerator >> 3) / 120;
    #0.1;
    check(preset_fine == 6'(fine), $sformatf("%s preset for %0d counts against %0d gives fine %0d, not %0d",
                                             short ? "short" : "long", count, target, preset_fine, fine));
  endtask

  // gain trim
  logic [7:0] trim_target = 8'd96, trim_gain = 8'd64, trim_span = 8'd120;
  logic [4:0] trim_ratio = 5'd16;
  logic trim_store = 1'b0;
  logic [21:0] trim_numerator;
  logic [7:0] trim_head;
  logic [5:0] trim_unit, trim_step;
  logic [12:0] gains[6];
  int trim_quotient;

  gain_trim trim (
    .clk(clk),
    .rst_n(rst_n),
    .target(trim_target),
    .track_gain(trim_gain),
    .ratio(trim_ratio),
    .span(trim_span),
    .store(trim_store),
    .quotient(22'(trim_quotient)),
    .numerator(trim_numerator),
    .head(trim_head),
    .unit(trim_unit),
    .proportional(trim_step),
    .proportional_acquire(gains[0]),
    .integral_acquire(gains[1]),
    .proportional_narrow(gains[2]),
    .integral_narrow(gains[3]),
    .proportional_track(gains[4]),
    .integral_track(gains[5])
  );

  task automatic check_gears(input int unit, input int step, input int integral, input string name);
    check(gains[0] == 13'(120 * unit) && gains[2] == 13'(20 * unit) && gains[1] == 13'(16 * ((20 * unit) >> 7))
          && gains[3] == 13'(4 * ((20 * unit) >> 7)),
          $sformatf("%s: acquisition %0d and %0d, narrowing %0d and %0d for a unit step of %0d/256 LSB", name,
                    gains[0], gains[1], gains[2], gains[3], unit));
    check(gains[4] == 13'(4 * step) && gains[5] == 13'(integral),
          $sformatf("%s: tracking %0d and %0d/1024 LSB, not %0d and %0d", name, gains[4], gains[5], 4 * step,
                    integral));
  endtask

  task automatic test_trim(input int target, input int gain, input int ratio, input int span, input int unit,
                           input int step, input int integral);
    int product;
    string name;
    name = $sformatf("gain %0d and tracking gain %0d at ratio %0d and span %0d", target, gain, ratio, span);
    @(negedge clk);
    trim_target = 8'(target);
    trim_gain = 8'(gain);
    trim_ratio = 5'(ratio);
    trim_span = 8'(span);
    #0.1;
    product = target * (ratio / 4) * 8 + span / 2;
    check(trim_head == 8'(product >> 6) && trim_numerator == 22'((product & 63) << 16),
          $sformatf("%s divides head %0d and %0d", name, trim_head, trim_numerator >> 16));

    // the divider's quotient means nothing when the head is not below the span
    trim_quotient = trim_head >= span ? 0 : ((trim_head << 6) + (trim_numerator >> 16)) / span;
    trim_store = 1'b1;
    @(negedge clk);
    trim_store = 1'b0;
    check(trim_unit == 6'(unit) && trim_step == 6'(step),
          $sformatf("%s gives %0d and %0d/256 LSB, not %0d and %0d", name, trim_unit, trim_step, unit, step));
    check_gears(unit, step, integral, name);

    // a new tracking gain waits for the next division
    trim_gain = 8'(gain ^ 8'h40);
    @(negedge clk);
    check(trim_step == 6'(step), $sformatf("%s: tracking step follows the register without a division", name));
  endtask

  // band hop
  logic hop_watch = 1'b0, hop_request, hop_up;
  logic [WIDTH-1:0] hop_average = WIDTH'(32 << FRACTION);
  logic [4:0] hop_band = 5'd10;
  logic [13:0] hop_step_up = 14'(22 << 8), hop_step_down = 14'(21 << 8), hop_learned;
  logic [WIDTH:0] hop_shift;

  band_hop hop (
    .clk(clk),
    .rst_n(rst_n),
    .watch(hop_watch),
    .average_code(hop_average),
    .band(hop_band),
    .step_up(hop_step_up),
    .step_down(hop_step_down),
    .hop(hop_request),
    .up(hop_up),
    .hop_shift(hop_shift),
    .learned_step(hop_learned)
  );

  task automatic test_hop(input int code, input int band, input bit expected, input bit up, input int shift);
    int cycles = 0;
    @(negedge clk);
    hop_average = WIDTH'(code << FRACTION);
    hop_band = 5'(band);
    hop_watch = 1'b1;
    while (!hop_request && cycles < 20) begin
      @(negedge clk);
      cycles++;
    end
    if (expected)
      check(hop_request && cycles == 7 && hop_up == up && $signed(hop_shift) == shift,
            $sformatf("code %0d in band %0d: hop after %0d cycles, up %0d, shift %0d", code, band, cycles + 1, hop_up, $signed(hop_shift)));
    else
      check(!hop_request, $sformatf("code %0d in band %0d hops", code, band));
    @(negedge clk);
    hop_watch = 1'b0;
  endtask

  task automatic test_learn();
    // a hop up from code 58 with the code settling at 37.5 learns a step of 20.5 LSB
    test_hop(58, 10, 1'b1, 1'b1, -(22 << FRACTION));
    hop_average = WIDTH'(75 << (FRACTION - 1));
    #0.1;
    check(hop_learned == 14'(41 << 7), $sformatf("learned %0d/256 LSB after a hop up", hop_learned));
    test_hop(5, 10, 1'b1, 1'b0, 21 << FRACTION);
    hop_average = WIDTH'(26 << FRACTION);
    #0.1;
    check(hop_learned == 14'(21 << 8), $sformatf("learned %0d/256 LSB after a hop down", hop_learned));
    hop_average = WIDTH'(4 << FRACTION);
    #0.1;
    check(hop_learned == '0, "negative learned step");
  endtask

  // register block
  logic reg_write = 1'b0;
  logic [3:0] reg_address = '0;
  logic [7:0] reg_data = '0, reg_read;
  logic store_band = 1'b0, store_fine = 1'b0, store_span = 1'b0, store_up = 1'b0, store_down = 1'b0, hopped = 1'b0;
  logic reg_restart, reg_hop_enable, reg_skip_search, reg_skip_span, reg_skip_steps, reg_count_preset;
  logic [4:0] reg_ratio, reg_band;
  logic [5:0] reg_fine;
  logic [7:0] reg_span, reg_gain, reg_track_gain;
  logic [13:0] reg_step_up, reg_step_down;
  logic [1:0] reg_lock_window, reg_narrow;

  regs registers (
    .clk(clk),
    .rst_n(rst_n),
    .write(reg_write),
    .address(reg_address),
    .data(reg_data),
    .read_data(reg_read),
    .store_band(store_band),
    .band_value(5'd9),
    .store_fine(store_fine),
    .fine_value(6'd41),
    .store_span(store_span),
    .span_value(8'd77),
    .store_up(store_up),
    .up_value(14'h1234),
    .store_down(store_down),
    .down_value(14'h0567),
    .hopped(hopped),
    .locked(1'b1),
    .tracking(1'b0),
    .calibrated(1'b1),
    .failed(1'b0),
    .unit(6'd26),
    .proportional(6'd10),
    .restart(reg_restart),
    .hop_enable(reg_hop_enable),
    .skip_search(reg_skip_search),
    .skip_span(reg_skip_span),
    .skip_steps(reg_skip_steps),
    .count_preset(reg_count_preset),
    .ratio(reg_ratio),
    .band(reg_band),
    .fine(reg_fine),
    .span(reg_span),
    .gain(reg_gain),
    .track_gain(reg_track_gain),
    .step_up(reg_step_up),
    .step_down(reg_step_down),
    .lock_window(reg_lock_window),
    .narrow_length(reg_narrow)
  );

  task automatic read_now(input logic [3:0] address, output logic [7:0] data);
    reg_address = address;
    #0.1;
    data = reg_read;
  endtask

  task automatic write_now(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_write = 1'b1;
    reg_address = address;
    reg_data = data;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic test_registers();
    logic [7:0] value;
    logic [7:0] expected[16] = '{8'h02, 8'd16, 8'd16, 8'd32, 8'd120, 8'd96, 8'd88, 8'd88, 8'h05, 8'd10,
                                 8'h01, 8'd10, 8'd26, 8'd0, 8'd0, 8'd0};
    for (int address = 0; address < 16; address++) begin
      read_now(4'(address), value);
      check(value == expected[address], $sformatf("register %0d reads %02h after reset", address, value));
    end

    // control bits, and a restart pulse one cycle long that reads back as 0
    @(negedge clk);
    reg_write = 1'b1;
    reg_address = 4'd0;
    reg_data = 8'h1d;
    @(negedge clk);
    reg_write = 1'b0;
    check(reg_restart && reg_skip_search && reg_skip_span && reg_skip_steps && !reg_count_preset && !reg_hop_enable,
          "control write");
    @(negedge clk);
    read_now(4'd0, value);
    check(!reg_restart && value == 8'h1c, "restart longer than a cycle or read back");
    write_now(4'd0, 8'hea);
    read_now(4'd0, value);
    check(reg_count_preset && !reg_skip_steps && reg_skip_span && !reg_skip_search && reg_hop_enable && value == 8'h2a,
          $sformatf("preset count bit reads %02h", value));

    // host writes win over stores on the same edge
    @(negedge clk);
    reg_write = 1'b1;
    reg_address = 4'd2;
    reg_data = 8'd30;
    store_band = 1'b1;
    store_fine = 1'b1;
    store_span = 1'b1;
    store_up = 1'b1;
    store_down = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    store_band = 1'b0;
    store_fine = 1'b0;
    store_span = 1'b0;
    store_up = 1'b0;
    store_down = 1'b0;
    check(reg_band == 5'd30 && reg_fine == 6'd41 && reg_span == 8'd77 && reg_step_up == 14'h1234 && reg_step_down == 14'h0567,
          "stores against a host write");
    read_now(4'd6, value);
    check(value == 8'h48, "band step up in quarter LSB");
    read_now(4'd7, value);
    check(value == 8'h15, "band step down in quarter LSB");
    write_now(4'd7, 8'd90);
    check(reg_step_down == 14'(90 << 6), "band step write");
    write_now(4'd1, 8'd12);
    check(reg_ratio == 5'd12, "ratio write");

    // ratios 12 to 20 are taken, and a write outside them leaves the last one
    for (int written = 0; written < 256; written++) begin
      write_now(4'd1, 8'(written));
      read_now(4'd1, value);
      if (written >= 12 && written <= 20)
        check(reg_ratio == 5'(written) && value == 8'(written), $sformatf("ratio %0d written, %0d read", written, value));
      else if (written < 12)
        check(reg_ratio == 5'd12 && value == 8'd12, $sformatf("ratio %0d taken, %0d read", written, value));
      else
        check(reg_ratio == 5'd20 && value == 8'd20, $sformatf("ratio %0d taken, %0d read", written, value));
    end
    write_now(4'd1, 8'd16);
    write_now(4'd1, 8'd52);
    check(reg_ratio == 5'd16, $sformatf("ratio 52 taken as %0d", reg_ratio));
    check(reg_lock_window == 2'd1 && reg_narrow == 2'd0, "timing reset values");
    write_now(4'd10, 8'hf6);
    read_now(4'd10, value);
    check(reg_lock_window == 2'd2 && reg_narrow == 2'd1 && value == 8'h06, $sformatf("timing write reads %02h", value));
    write_now(4'd10, 8'h09);
    read_now(4'd10, value);
    check(reg_lock_window == 2'd1 && reg_narrow == 2'd2 && value == 8'h09, $sformatf("timing write reads %02h", value));
    write_now(4'd8, 8'hff);
    read_now(4'd8, value);
    check(value == 8'h05, "status written");
    write_now(4'd11, 8'd200);
    read_now(4'd11, value);
    check(reg_track_gain == 8'd200 && reg_gain == 8'd96 && value == 8'd200, $sformatf("tracking gain write reads %0d", value));
    write_now(4'd12, 8'd40);
    read_now(4'd12, value);
    check(value == 8'd26, "unit step written");
    write_now(4'd9, 8'd40);
    read_now(4'd9, value);
    check(value == 8'd10, "tracking step written");

    // hops counted modulo 16 and cleared by a restart
    repeat (17) begin
      @(negedge clk);
      hopped = 1'b1;
      @(negedge clk);
      hopped = 1'b0;
    end
    read_now(4'd8, value);
    check(value >> 4 == 1, $sformatf("%0d hops read after 17", value >> 4));
    write_now(4'd0, 8'h03);
    @(negedge clk);
    read_now(4'd8, value);
    check(value >> 4 == 0, "hop count kept through a restart");
  endtask

  // gray counter on a fast clock unrelated to the reference
  logic fast_clk = 1'b0, fast_run = 1'b0;
  logic [12:0] fast_count;
  int fast_edges = 0;

  always #0.53 if (fast_run) fast_clk = ~fast_clk;
  always @(posedge fast_clk) fast_edges++;

  clock_count #(.BITS(13)) gray (.clock(fast_clk), .clock_rst_n(rst_n), .ref_clk(clk), .rst_n(rst_n), .count(fast_count));

  task automatic test_gray();
    int first_count, first_edges, previous;
    @(posedge clk);
    fast_run = 1'b1;
    repeat (10) @(posedge clk);
    #0.01;
    first_count = fast_count;
    first_edges = fast_edges;
    previous = fast_count;
    repeat (2000) begin
      @(posedge clk);
      #0.01;
      check(13'(fast_count - 13'(previous)) <= 13'd5, $sformatf("gray count stepped from %0d to %0d", previous, fast_count));
      previous = fast_count;
    end
    check(13'(fast_count - 13'(first_count)) - 13'(fast_edges - first_edges) + 13'd2 <= 13'd4,
          $sformatf("gray count moved %0d for %0d edges", 13'(fast_count - 13'(first_count)), fast_edges - first_edges));
    fast_run = 1'b0;
  endtask

  // lock detector: windows of each length, balance limits of a quarter window, and a slip of one feedback edge
  logic lock_enable = 1'b0, lock_early, lock_locked, lock_slipped, lock_window_end;
  logic [7:0] lock_window_early;
  logic [1:0] lock_length = 2'd1;
  logic [7:0] lock_count = '0;
  int lock_extra = 0;
  int lock_earlies = 0;

  lock_detect detector (
    .clk(clk),
    .rst_n(rst_n),
    .enable(lock_enable),
    .length(lock_length),
    .early(lock_early),
    .fine(6'd30),
    .fb_count(lock_count),
    .locked(lock_locked),
    .slipped(lock_slipped),
    .window_ended(lock_window_end),
    .window_early(lock_window_early)
  );

  assign lock_early = int'(detector.position) < lock_earlies;

  always @(posedge clk)
    lock_count <= lock_count + 8'(1 + lock_extra);

  task automatic test_lock(input int length, input int earlies, input bit balanced);
    int window, cycles, slips;
    window = 16 << length;
    @(negedge clk);
    lock_length = 2'(length);
    lock_earlies = earlies;
    lock_enable = 1'b1;
    cycles = 0;
    slips = 0;
    while (!lock_locked && cycles < 5 * window) begin
      @(negedge clk);
      cycles++;
      slips += lock_slipped;
    end
    if (balanced)
      check(lock_locked && cycles == 2 * window && slips == 0,
            $sformatf("%0d early of %0d: lock after %0d cycles, %0d slips", earlies, window, cycles, slips));
    else
      check(!lock_locked && slips == 0, $sformatf("%0d early of %0d: lock after %0d cycles", earlies, window, cycles));
    if (balanced) begin
      repeat (window / 2) @(negedge clk);
      lock_extra = 1;
      @(negedge clk);
      lock_extra = 0;
      repeat (window) begin
        @(negedge clk);
        slips += lock_slipped;
      end
      check(!lock_locked && slips == 1, $sformatf("an extra feedback edge in a window of %0d gave %0d slips", window, slips));
    end
    lock_enable = 1'b0;
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    test_dsm(37 << FRACTION | 307, 10240);
    test_dsm(1, 10240);
    test_dsm(512, 10240);
    test_dsm(62 << FRACTION | 1023, 10240);
    test_dsm(63 << FRACTION | 800, 10240);
    test_dsm(20 << FRACTION, 1024);

    test_filter_step(2'd0, 3072, 64);
    test_filter_step(2'd1, 512, 16);
    test_filter_step(2'd2, 104, 4);
    test_filter_rails();
    test_filter_hop();
    test_filter_handover(3, 2);
    test_filter_handover(1, 4);
    test_filter_handover(7, 6);
    test_run(31, 1'b1);
    test_run(32, 1'b0);
    test_run(40, 1'b1);
    test_run_saturates(300);

    test_divide(1000, 7, 22);
    test_divide(3133567, 119, 22);
    test_divide(12345, 255, 14);
    test_divide(96 * 4 * 8 + 60, 120, 14);
    test_divide(5, 9, 19);
    test_divide(77, 0, 14);
    test_divide(63, 120, 6, 119);
    test_divide(0, 120, 6, 48);
    test_divide(17, 7, 6, 3);

    test_window(1'b0, 3);
    test_window(1'b1, 4);
    test_window(1'b1, 1);
    test_window_cancel(5);
    test_window_cancel(40);

    for (int band = 0; band < 32; band++)
      search_table[band] = 100 + 20 * band;
    test_search(100 + 20 * 17 + 9, 17, 1'b0, 1'b0, 5);
    test_search(100 + 20 * 17 + 11, 18, 1'b0, 1'b0, 5);
    test_search(100 + 20 * 16, 16, 1'b0, 1'b0, 5);
    test_search(100 + 20 * 31, 31, 1'b0, 1'b0, 5);
    test_search(100 + 20 * 31 + 1, 31, 1'b1, 1'b1, 5);
    test_search(100 + 6, 0, 1'b0, 1'b0, 6);
    test_search(100 + 14, 1, 1'b0, 1'b0, 6);
    test_search(99, 0, 1'b1, 1'b0, 6);

    test_preset(4096, 4096, 32);
    test_preset(4096, 4096 - 30, 40);
    test_preset(4096, 4096 + 30, 24);
    test_preset(4096, 4096 - 32, 41);
    test_preset(4096, 4096 - 500, 63);
    test_preset(4096, 4096 + 500, 0);
    test_preset(3072, 3072 + 119, 0);
    test_preset(1024, 1024, 32, 1'b1);
    test_preset(1024, 1024 - 8, 41, 1'b1);
    test_preset(1024, 1024 + 8, 23, 1'b1);
    test_preset(1024, 1024 - 7, 39, 1'b1);
    test_preset(1024, 1024 + 7, 25, 1'b1);
    test_preset(768, 768 - 1, 33, 1'b1);
    test_preset(1024, 1024 - 30, 63, 1'b1);
    test_preset(1024, 1024 + 29, 1, 1'b1);
    test_preset(1024, 0, 63, 1'b1);
    test_preset(4095, 0, 63, 1'b1);
    test_preset(100, 4000, 0, 1'b1);

    check(trim_unit == 6'd26 && trim_step == 6'd10, $sformatf("trim reset to %0d and %0d/256 LSB", trim_unit, trim_step));
    check_gears(26, 10, 3, "trim at reset");
    test_trim(96, 64, 16, 120, 26, 51, 3);
    test_trim(96, 10, 16, 120, 26, 10, 3);
    test_trim(96, 9, 16, 120, 26, 9, 3);
    test_trim(96, 11, 16, 120, 26, 11, 3);
    test_trim(96, 39, 16, 120, 26, 39, 3);
    test_trim(96, 10, 12, 52, 44, 10, 4);
    test_trim(96, 10, 18, 233, 13, 10, 2);
    test_trim(96, 10, 16, 250, 12, 10, 1);
    test_trim(96, 12, 16, 20, 51, 12, 4);
    test_trim(96, 200, 16, 120, 26, 51, 3);
    test_trim(96, 0, 16, 120, 26, 8, 3);
    test_trim(20, 7, 16, 200, 8, 8, 1);

    test_hop(30, 10, 1'b0, 1'b0, 0);
    test_hop(5, 0, 1'b0, 1'b0, 0);
    test_hop(58, 31, 1'b0, 1'b0, 0);
    test_hop(57, 10, 1'b0, 1'b0, 0);
    test_hop(6, 10, 1'b0, 1'b0, 0);
    test_learn();

    test_registers();
    test_gray();
    for (int length = 0; length < 4; length++) begin
      test_lock(length, (8 << length) + (2 << length), 1'b1);
      test_lock(length, (8 << length) - (2 << length), 1'b1);
      test_lock(length, (8 << length) + (2 << length) + 1, 1'b0);
      test_lock(length, (8 << length) - (2 << length) - 1, 1'b0);
    end

    if (errors != 0)
      $fatal(1, "unit_test: %0d checks FAILED", errors);
    $display("unit_test: all checks passed");
    $finish;
  end

endmodule
