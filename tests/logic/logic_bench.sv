`timescale 1ns / 1fs

module logic_bench;

  localparam real REF_PERIOD = 4.0;
  localparam int TOP_BAND = 31;
  localparam int LOW_CODE = 16;
  localparam int HIGH_CODE = 48;
  localparam int SPAN_CODES = HIGH_CODE - LOW_CODE;
  localparam int COUNT_CYCLES = 1024;
  localparam real DRIFT_PER_DEGREE = -0.0009;
  // 35 mV of supply as a share of the frequency: the ss_hot ring's static 0.26% per 10 mV with its latches at 0.5
  // (ring bench, supply sensitivity at the lock code's band); 0.244% with the latches at 0.6, so the ramp is about
  // 7% larger than the present ring's
  localparam real SUPPLY_SHARE_35MV = 0.0091;
  // 120 kHz at 4.0 GHz, under the 0.005% or so that the tracking gear already turns into a run of 32
  localparam real SMALL_STEP = 0.00003;
  localparam int SETTLED_CYCLES = 8000;

  // register map
  localparam logic [3:0] CONTROL = 4'd0, RATIO = 4'd1, BAND = 4'd2, FINE = 4'd3, SPAN = 4'd4, GAIN = 4'd5,
                         STEP_UP = 4'd6, STEP_DOWN = 4'd7, STATUS = 4'd8, PROPORTIONAL = 4'd9, TIMING = 4'd10,
                         TRACK_GAIN = 4'd11, UNIT = 4'd12;
  localparam logic [7:0] RESTART = 8'h01, HOP_ENABLE = 8'h02, SKIP_SEARCH = 8'h04, SKIP_SPAN = 8'h08,
                         SKIP_STEPS = 8'h10, COUNT_PRESET = 8'h20;
  localparam logic [7:0] CALIBRATED = 8'h04, FAILED = 8'h08;

  string corner = "";
  string cases = "";
  string current = "";
  int checks = 0;
  int failures = 0;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic fb_clk, count_clk;
  logic [21:0] dout;

  logic [4:0] band, ratio;
  logic [5:0] fine;
  logic mmd_rst, locked, tracking, loop_closed, cal_fail, bias_start;
  logic [7:0] reg_rdata;

  assign band = dout[4:0];
  assign fine = dout[10:5];
  assign ratio = dout[15:11];
  assign mmd_rst = dout[16];
  assign locked = dout[17];
  assign tracking = dout[18];
  assign loop_closed = dout[19];
  assign cal_fail = dout[20];
  assign bias_start = dout[21];
  assign reg_rdata = wrapper.menhir_logic.reg_rdata;

  int ref_cycles = 0;
  real last_ref_rise = 0.0;
  real clock_to_q = 0.0;
  real detector_offset = 0.0;
  real temperature = 25.0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %s, %0.0f ns: %s", current, corner, $realtime, message);
    end
  endtask

  function automatic bit known();
    return (^{dout, reg_rdata}) !== 1'bx;
  endfunction

  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  always @(posedge ref_clk) begin
    ref_cycles++;
    last_ref_rise = $realtime;
  end

  dco_model dco (
    .ref_clk(ref_clk),
    .band(band),
    .fine(fine),
    .ratio(ratio),
    .mmd_rst(mmd_rst),
    .fb_clk(fb_clk),
    .count_clk(count_clk)
  );

  menhir_cosim wrapper (
    .din({reg_wdata, reg_addr, reg_write, count_clk, early, rst_n, fb_clk, ref_clk}),
    .dout(dout)
  );

  // The detector samples the feedback level where the reference edge leaves its replica flop, moved by the
  // fitted offset, and its decision flop presents the sign half a cycle later.
  logic sampled = 1'b0;

  always @(posedge ref_clk) begin
    #(clock_to_q + detector_offset);
    sampled = $realtime - dco.last_fb_rise < REF_PERIOD / 2;
  end

  always @(negedge ref_clk)
    early = sampled;

  // feedback phase against the reference as the detector sees it, worst over a stretch
  real worst_phase = 0.0;

  always @(posedge fb_clk) begin : phase_watch
    real error;
    error = $realtime - detector_offset - clock_to_q - REF_PERIOD / 2;
    error = error - REF_PERIOD * $floor(error / REF_PERIOD + 0.5);
    if (error < 0)
      error = -error;
    if (error > worst_phase)
      worst_phase = error;
  end

  // no unknown output once out of reset
  int unknown_cycles = 0;

  always @(posedge ref_clk) begin
    #0.5;
    if (rst_n === 1'b1 && !known())
      unknown_cycles++;
  end

  // divider releases and the fine lines that they start from, count windows and their lengths, and the settling
  // wait ahead of every count window
  int releases = 0;
  int windows = 0, window_cycles = 0, last_window = 0;
  real last_band_change = 0.0, last_fine_change = 0.0, fine_held = 0.0;
  logic [5:0] fine_at_release = '0;
  logic counted_before = 1'b0;

  always @(band) last_band_change = $realtime;
  always @(fine) last_fine_change = $realtime;

  always @(negedge mmd_rst)
    if (rst_n === 1'b1) begin
      releases++;
      check($realtime == last_ref_rise, "mmd_rst released away from a reference edge");
      #0.001;
      fine_at_release = fine;
      fine_held = $realtime - last_fine_change;
    end

  // the loop closes on the code that the lines carried for a cycle before the release
  always @(posedge loop_closed) begin
    #0.001;
    if (rst_n === 1'b1)
      check(fine_at_release == wrapper.menhir_logic.sequencer.fine_code && fine_held >= REF_PERIOD,
            $sformatf("fine lines at %0d for %0.1f ns at the release, loop closed on %0d", fine_at_release, fine_held,
                      wrapper.menhir_logic.sequencer.fine_code));
  end

  always @(posedge ref_clk) begin
    #0.001;
    if (rst_n === 1'b1 && wrapper.menhir_logic.sequencer.count_window.counting && !counted_before) begin
      windows++;
      check($realtime - 1.5 * REF_PERIOD - last_band_change >= 16 * REF_PERIOD - 0.01,
            $sformatf("count window opened %0.1f cycles after a band change",
                      ($realtime - 1.5 * REF_PERIOD - last_band_change) / REF_PERIOD));
    end
    if (wrapper.menhir_logic.sequencer.count_window.counting)
      window_cycles++;
    else if (counted_before) begin
      last_window = window_cycles;
      window_cycles = 0;
    end
    counted_before = wrapper.menhir_logic.sequencer.count_window.counting;
  end

  // a band change with the loop closed is a hop, and its fine code moves the other way on the same edge
  logic [4:0] band_before = '0;
  logic [5:0] fine_before = '0;
  logic closed_before = 1'b0;
  int hops_seen = 0;

  always @(posedge ref_clk) begin
    #0.5;
    if (rst_n === 1'b1 && closed_before && loop_closed && band !== band_before) begin
      hops_seen++;
      check(band > band_before ? int'(fine) <= int'(fine_before) - 8 : int'(fine) >= int'(fine_before) + 8,
            $sformatf("hop from band %0d to %0d moved fine from %0d to %0d", band_before, band, fine_before, fine));
    end
    band_before = band;
    fine_before = fine;
    closed_before = loop_closed;
  end

  // shifts into the acquisition gear on a run of one sign, slips, and the longest run
  int shifts = 0, slips = 0, longest_run = 0;

  always @(posedge wrapper.menhir_logic.sequencer.disturbed)
    shifts++;

  always @(posedge ref_clk) begin
    #0.5;
    if (rst_n === 1'b1 && wrapper.menhir_logic.slipped === 1'b1)
      slips++;
    if (rst_n === 1'b1 && wrapper.menhir_logic.run_length.length > longest_run)
      longest_run = wrapper.menhir_logic.run_length.length;
  end

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #0.1;
    data = reg_rdata;
  endtask

  // the corner's fitted dco at temperature degrees, with its frequency scaled
  task automatic dco_fitted(input real degrees, input real scale);
    dco.fitted = 1'b1;
    dco.frequency_scale = scale;
    dco.offset_mhz = 0.0;
    dco.supply_share = 0.0;
    dco.frozen = 1'b0;
    dco.drift_per_degree = DRIFT_PER_DEGREE;
    dco.temperature_reference = temperature;
    dco.temperature_start = degrees;
    dco.temperature_end = degrees;
    dco.ramp_start_ns = 1.0e15;
    dco.ramp_end_ns = 2.0e15;
  endtask

  // reset, then the ratio and a restart where it is not the reset value
  task automatic start(input int divide);
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);
    if (divide != 16) begin
      write_register(RATIO, 8'(divide));
      write_register(CONTROL, HOP_ENABLE | RESTART);
    end
  endtask

  task automatic wait_closed(input int cycles, output int taken);
    taken = -1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      if (loop_closed) begin
        taken = cycle;
        break;
      end
    end
    check(taken >= 0, $sformatf("loop not closed in %0d cycles", cycles));
  endtask

  task automatic wait_lock(input int cycles, output int taken);
    taken = -1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      if (locked && tracking) begin
        taken = cycle;
        break;
      end
    end
    check(taken >= 0, $sformatf("no lock in the tracking gear in %0d cycles", cycles));
  endtask

  // lock held in the tracking gear, so with no shift into the acquisition gear, the disturbance gear armed, the
  // feedback near the reference and the fine code off its rails
  task automatic hold_lock(input int cycles, input real phase_limit);
    int lost = 0, railed = 0;
    worst_phase = 0.0;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (!locked || !tracking)
        lost++;
      if (fine == 6'd0 || fine == 6'd63)
        railed++;
    end
    check(lost == 0, $sformatf("out of lock for %0d of %0d cycles", lost, cycles));
    check(wrapper.menhir_logic.sequencer.armed, "disturbance gear not armed");
    check(railed == 0, $sformatf("fine code at a rail for %0d of %0d cycles", railed, cycles));
    check(worst_phase < phase_limit, $sformatf("feedback %0.1f ps from the reference", worst_phase * 1e3));
  endtask

  task automatic expect_no_lock(input int cycles);
    int bad = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (locked || loop_closed || !cal_fail)
        bad++;
    end
    check(bad == 0, $sformatf("loop closed, lock or no cal_fail for %0d of %0d cycles", bad, cycles));
  endtask

  function automatic real counts(input real mhz, input int divide);
    return mhz * 1.0e-3 * (divide / 4) / divide * COUNT_CYCLES * REF_PERIOD;
  endfunction

  // continuous band at which the fine code 32 gives mhz, by bisection on the law
  function automatic real band_of(input real mhz);
    real low, high, middle;
    low = -1.0;
    high = 32.0;
    repeat (50) begin
      middle = (low + high) / 2;
      if (dco.frequency_scale * dco.law_mhz(middle, 32.0) < mhz)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2;
  endfunction

  // calibration results against the law, and the preset error in codes
  task automatic check_calibration(input int divide, output real preset_error);
    logic [7:0] value;
    int chosen, lower, preset, span, step_up, unit, gain, proportional, scaled;
    real target, below, above, resolution, ideal, true_span, true_step, lsb, expected, smallest, largest;
    read_register(STATUS, value);
    check((value & (CALIBRATED | FAILED)) == CALIBRATED, $sformatf("status %02h after calibration", value));
    read_register(BAND, value);
    chosen = value;
    read_register(FINE, value);
    preset = value;
    read_register(SPAN, value);
    span = value;
    read_register(STEP_UP, value);
    step_up = value;
    read_register(UNIT, value);
    unit = value;
    read_register(TRACK_GAIN, value);
    gain = value;
    read_register(PROPORTIONAL, value);
    proportional = value;
    check(band == chosen, $sformatf("band %0d against stored %0d", band, chosen));

    // the band brackets the target, and is the nearer of the two bracketing bands at fine code 32
    target = 250.0 * divide;
    check(dco.settled_mhz(chosen, 0) <= target && dco.settled_mhz(chosen, 63) >= target,
          $sformatf("band %0d spans %0.1f to %0.1f MHz, not %0.1f", chosen, dco.settled_mhz(chosen, 0),
                    dco.settled_mhz(chosen, 63), target));
    lower = -1;
    for (int code = 0; code <= TOP_BAND; code++)
      if (dco.settled_mhz(code, 32) <= target)
        lower = code;
    if (lower >= 0 && lower < TOP_BAND) begin
      below = target - dco.settled_mhz(lower, 32);
      above = dco.settled_mhz(lower + 1, 32) - target;
      resolution = 2 * 1.0e3 * divide / (divide / 4) / (256 * REF_PERIOD);
      if (above - below > resolution)
        check(chosen == lower, $sformatf("band %0d chosen, %0d is nearer", chosen, lower));
      else if (below - above > resolution)
        check(chosen == lower + 1, $sformatf("band %0d chosen, %0d is nearer", chosen, lower + 1));
      else
        check(chosen == lower || chosen == lower + 1, $sformatf("band %0d brackets nothing", chosen));
    end

    ideal = dco.ideal_fine(chosen, target);
    preset_error = preset - ideal;
    check(preset_error >= -4.0 && preset_error <= 4.0, $sformatf("preset %0d, %0.2f wanted", preset, ideal));

    true_span = counts(dco.settled_mhz(chosen, HIGH_CODE) - dco.settled_mhz(chosen, LOW_CODE), divide);
    check(span >= true_span - 2.5 && span <= true_span + 2.5, $sformatf("span %0d counts, %0.2f true", span, true_span));
    lsb = (dco.settled_mhz(chosen, HIGH_CODE) - dco.settled_mhz(chosen, LOW_CODE)) / SPAN_CODES;
    if (chosen < TOP_BAND) begin
      true_step = counts(dco.settled_mhz(chosen + 1, 32) - dco.settled_mhz(chosen, 32), divide);
      smallest = (true_step - 2) * SPAN_CODES / (true_span + 2) - 0.25;
      largest = (true_step + 2) * SPAN_CODES / (true_span - 2) + 0.25;
      check(step_up / 4.0 >= smallest && step_up / 4.0 <= largest,
            $sformatf("band step %0.2f LSB, %0.2f to %0.2f from the counts", step_up / 4.0, smallest, largest));
    end
    expected = 96.0 / 1048576.0 * target / lsb * 256;
    expected = expected < 8 ? 8 : expected > 51 ? 51 : expected;
    check(unit >= expected * 0.9 - 0.5 && unit <= expected * 1.1 + 0.5,
          $sformatf("unit step %0d/256 LSB, %0.1f expected", unit, expected));
    scaled = gain < 8 ? 8 : gain > 51 ? 51 : gain;
    check(proportional == scaled,
          $sformatf("tracking step %0d/256 LSB from a tracking gain of %0d, whatever the unit step of %0d",
                    proportional, gain, unit));
    $display("%s at %s: band %0d, preset fine %0d against %0.2f, span %0d, band step %0.2f LSB, unit step %0d/256 LSB, tracking step %0d/256 LSB",
             current, corner, chosen, preset, ideal, span, step_up / 4.0, unit, proportional);
  endtask

  task automatic begin_case(input string name);
    current = name;
    unknown_cycles = 0;
  endtask

  task automatic end_case();
    check(unknown_cycles == 0, $sformatf("unknown outputs in %0d cycles", unknown_cycles));
    $display("case %s at %s done", current, corner);
  endtask

  // cold start from reset: calibration, lock in the tracking gear, and a hold
  task automatic cold_start(input int divide);
    int closure, taken;
    real error;
    begin_case($sformatf("cold start at ratio %0d", divide));
    dco_fitted(temperature, 1.0);
    start(divide);
    wait_closed(8000, closure);
    check(ratio == divide, $sformatf("ratio output %0d", ratio));
    check_calibration(divide, error);
    wait_lock(1000, taken);
    $display("%s at %s: loop closed %0d cycles after reset, tracking %0d cycles later", current, corner, closure, taken);
    repeat (200) @(posedge ref_clk);
    hold_lock(2000, 0.05);
    end_case();
  endtask

  // the target at four places between two bands, and the largest preset error
  task automatic preset_error(input int divide);
    int closure;
    real base, error, worst;
    begin_case($sformatf("preset error at ratio %0d", divide));
    dco_fitted(temperature, 1.0);
    base = $floor(band_of(250.0 * divide));
    worst = 0.0;
    for (int position = 0; position < 4; position++) begin
      dco_fitted(temperature, 250.0 * divide / dco.law_mhz(base + position * 0.25, 32.0));
      start(divide);
      wait_closed(8000, closure);
      check_calibration(divide, error);
      if (error < 0)
        error = -error;
      if (error > worst)
        worst = error;
    end
    $display("%s at %s: worst preset error %0.2f codes", current, corner, worst);
    end_case();
  endtask

  // Starts from a stored band and span with the band-step counts skipped and the preset counted over a short
  // window, as the model bench's lock runs start, with the target at five places across the band's fine range.
  // Lock in the tracking gear must come within 750 cycles (3 us) of the restart write.
  task automatic stored_preset(input int divide);
    int taken, track_cycle, counted, stored, span, worst_cycles;
    logic [7:0] value, up, down;
    real target, position, ideal, error, worst, nearest, distance;
    begin_case($sformatf("preset from a stored band at ratio %0d", divide));
    target = 250.0 * divide;
    worst = 0.0;
    worst_cycles = 0;
    for (int index = 0; index < 5; index++) begin
      position = 7.6 + 11.95 * index;
      dco_fitted(temperature, 1.0);
      stored = 0;
      nearest = 1.0e9;
      for (int code = 0; code <= TOP_BAND; code++) begin
        distance = dco.law_mhz(code, position) - target;
        distance = distance < 0 ? -distance : distance;
        if (distance < nearest) begin
          nearest = distance;
          stored = code;
        end
      end
      dco_fitted(temperature, target / dco.law_mhz(stored, position));
      span = $rtoi(counts(dco.settled_mhz(stored, HIGH_CODE) - dco.settled_mhz(stored, LOW_CODE), divide) + 0.5);

      start(16);
      write_register(BAND, 8'(stored));
      write_register(FINE, 8'd32);
      write_register(SPAN, 8'(span));
      write_register(RATIO, 8'(divide));
      counted = windows;
      write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | COUNT_PRESET | RESTART);
      track_cycle = ref_cycles;
      wait_lock(2000, taken);
      track_cycle = ref_cycles - track_cycle;

      read_register(FINE, value);
      ideal = dco.ideal_fine(stored, target);
      error = value - ideal;
      check(error >= -4.0 && error <= 4.0, $sformatf("band %0d: preset %0d, %0.2f wanted", stored, value, ideal));
      check(windows == counted + 1 && last_window == 256,
            $sformatf("band %0d: %0d count windows, the last of %0d cycles", stored, windows - counted, last_window));
      check(track_cycle <= 750, $sformatf("band %0d: tracking %0d cycles after the restart write", stored, track_cycle));
      read_register(STEP_UP, up);
      read_register(STEP_DOWN, down);
      check(band == stored && up == 8'd88 && down == 8'd88,
            $sformatf("band %0d from %0d, band steps %0d and %0d", band, stored, up, down));
      $display("%s at %s: band %0d, target at fine %0.2f, preset %0d, tracking %0d cycles after the restart write",
               current, corner, stored, ideal, value, track_cycle);
      error = error < 0 ? -error : error;
      worst = error > worst ? error : worst;
      worst_cycles = track_cycle > worst_cycles ? track_cycle : worst_cycles;
      repeat (100) @(posedge ref_clk);
      hold_lock(500, 0.05);
    end
    $display("%s at %s: worst preset error %0.2f codes, latest tracking %0d cycles after the restart write", current,
             corner, worst, worst_cycles);
    end_case();
  endtask

  // A cold start stores the band, the preset and the counted band steps, and a restart from them closes the loop
  // with no count and one divider release
  task automatic stored_codes(input int divide);
    int closure, taken, home, stored_fine, counted, released;
    logic [7:0] value;
    begin_case($sformatf("start from stored codes at ratio %0d", divide));
    dco_fitted(temperature, 1.0);
    start(divide);
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    repeat (200) @(posedge ref_clk);
    home = band;
    read_register(FINE, value);
    stored_fine = value;
    counted = windows;
    released = releases;
    write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | RESTART);
    wait_open();
    wait_lock(1000, taken);
    $display("%s at %s: band %0d, stored fine %0d, tracking %0d cycles after the restart", current, corner, home,
             stored_fine, taken);
    check(windows == counted && releases == released + 1 && band == home && ratio == divide,
          $sformatf("%0d counts, %0d divider releases, band %0d from %0d, ratio %0d", windows - counted,
                    releases - released, band, home, ratio));
    repeat (200) @(posedge ref_clk);
    hold_lock(1000, 0.05);
    end_case();
  endtask

  // no band reaches the target, so calibration fails at the nearest code and the loop stays open
  task automatic unreachable(input bit above);
    int best_band, best_fine;
    real target, distance, best;
    logic [7:0] value;
    if (above)
      begin_case("target above every band");
    else
      begin_case("target below every band");
    dco_fitted(temperature, 1.0);
    target = 4000.0;
    dco_fitted(temperature, above ? 0.9 * target / dco.law_mhz(31.0, 63.0) : 1.1 * target / dco.law_mhz(0.0, 0.0));
    best = 1.0e9;
    for (int code = 0; code <= TOP_BAND; code++)
      for (int level = 0; level < 64; level++) begin
        distance = dco.settled_mhz(code, level) - target;
        if (distance < 0)
          distance = -distance;
        if (distance < best) begin
          best = distance;
          best_band = code;
          best_fine = level;
        end
      end
    start(16);
    for (int cycle = 0; cycle < 6000 && !cal_fail; cycle++)
      @(posedge ref_clk);
    check(cal_fail, "no cal_fail");
    expect_no_lock(2000);
    read_register(STATUS, value);
    check((value & (CALIBRATED | FAILED)) == FAILED, $sformatf("status %02h", value));
    check(band == best_band && fine == best_fine,
          $sformatf("left at band %0d fine %0d, the nearest code is band %0d fine %0d", band, fine, best_band, best_fine));
    $display("%s at %s: left at band %0d fine %0d, %0.0f MHz from the target", current, corner, band, fine, best);
    end_case();
  endtask

  // a cold start at ratio 16 at the corner's fitted law, then 200 cycles in lock
  task automatic lock_at_fit();
    int closure, taken;
    dco_fitted(temperature, 1.0);
    start(16);
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    repeat (200) @(posedge ref_clk);
  endtask

  // a dco stuck 90 MHz away beats against the reference with runs of both signs, which must never read as lock
  task automatic stuck(input real mhz);
    int cycle, lock_cycles;
    begin_case($sformatf("dco stuck at %0.0f MHz", mhz));
    lock_at_fit();
    dco.frozen_mhz = mhz;
    dco.frozen = 1'b1;
    for (cycle = 0; cycle < 1000 && locked; cycle++)
      @(posedge ref_clk);
    check(!locked, "lock kept");
    lock_cycles = 0;
    repeat (20000) begin
      @(posedge ref_clk);
      if (locked)
        lock_cycles++;
    end
    check(lock_cycles == 0, $sformatf("locked for %0d of 20000 cycles", lock_cycles));
    $display("%s at %s: lock lost %0d cycles after the dco stuck, then locked for %0d of 20000 cycles", current,
             corner, cycle, lock_cycles);
    dco.frozen = 1'b0;
    end_case();
  endtask

  // A brown-out with rst_n high: the ring stops for 20 us, and once the supply is back it stays stopped until the
  // bias starts again, as a ring whose header gate the sag left at the supply does. The logic must read the stopped
  // ring in a count, raise bias_start, and calibrate and lock again with no reset.
  task automatic stopped_ring();
    int taken, starts, cycle;
    begin_case("ring stopped for 20 us with rst_n high");
    lock_at_fit();
    dco.frozen_mhz = 1.0;
    dco.frozen = 1'b1;
    starts = 0;
    repeat (5000) begin
      @(posedge ref_clk);
      if (bias_start)
        starts++;
    end
    check(!locked, "lock kept with the ring stopped");
    // the supply is back: the ring runs again from the next start of the bias
    for (cycle = 0; cycle < 2000 && !bias_start; cycle++)
      @(posedge ref_clk);
    check(bias_start, "bias_start not raised within 2000 cycles of the supply's return");
    dco.frozen = 1'b0;
    wait_lock(8000, taken);
    hold_lock(500, 0.05);
    $display("%s at %s: bias_start high for %0d of the 5000 stopped cycles, raised %0d cycles after the supply's return, tracking %0d cycles later",
             current, corner, starts, cycle, taken);
    end_case();
  endtask

  // a frequency step of 1% slips, the preset runs again at the same band, and the loop locks again
  task automatic slip_relock();
    int closure, taken, released, counted, cycle;
    logic [4:0] held_band;
    begin_case("slip and relock");
    dco_fitted(temperature, 1.0);
    start(16);
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    repeat (200) @(posedge ref_clk);
    held_band = band;
    released = releases;
    dco.offset_mhz = 40.0;
    for (cycle = 0; cycle < 1000 && locked; cycle++)
      @(posedge ref_clk);
    check(!locked, "lock kept after the step");
    counted = windows;
    wait_lock(4000, taken);
    check(releases == released + 1, $sformatf("%0d divider releases", releases - released));
    check(windows == counted + 1 && last_window == 256,
          $sformatf("%0d count windows, the last of %0d cycles", windows - counted, last_window));
    check(band == held_band, $sformatf("band moved from %0d to %0d", held_band, band));
    $display("%s at %s: lock lost %0d cycles after the step, tracking again %0d cycles later", current, corner, cycle, taken);
    repeat (200) @(posedge ref_clk);
    hold_lock(2000, 0.05);
    end_case();
  endtask

  // The ring drifts 0.09% per degree through a ramp, and band hops keep lock with no count and no divider release.
  // With worst set, both band steps are first written at the largest error that the counts can give, in the
  // direction that adds to the phase drag of the band settling.
  // least_hops is the fewest hops that the law allows: the ramp's share of the frequency less the fine range
  // of the first band, in steps of that band, and at least one
  task automatic drift(input real from, input real to, input real ramp_us, input bit worst, input int divide = 16);
    int closure, taken, lost, released, counted, hops, first_band, least_hops, learned;
    logic [7:0] value, prior_step;
    real lsb, true_step, step_counts, span_counts, written, allowed, centre, shift;
    if (worst)
      begin_case($sformatf("hop at the worst band step, %0.0f to %0.0f C", from, to));
    else if (divide != 16)
      begin_case($sformatf("drift %0.0f to %0.0f C at ratio %0d", from, to, divide));
    else
      begin_case($sformatf("drift %0.0f to %0.0f C", from, to));
    dco_fitted(from, 1.0);
    start(divide);
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    repeat (200) @(posedge ref_clk);

    first_band = band;
    centre = dco.settled_mhz(first_band, 32);
    shift = (to > from ? to - from : from - to) * (dco.drift_per_degree < 0 ? -dco.drift_per_degree : dco.drift_per_degree);
    least_hops = $rtoi((shift - (dco.settled_mhz(first_band, HIGH_CODE) - dco.settled_mhz(first_band, LOW_CODE)) / centre)
                       / ((dco.settled_mhz(first_band + 1, 32) - centre) / centre));
    least_hops = least_hops < 1 ? 1 : least_hops;
    if (worst) begin
      span_counts = counts(dco.settled_mhz(first_band, HIGH_CODE) - dco.settled_mhz(first_band, LOW_CODE), divide);
      step_counts = counts(dco.settled_mhz(first_band + 1, 32) - dco.settled_mhz(first_band, 32), divide);
      true_step = step_counts * SPAN_CODES / span_counts;
      written = (step_counts + 2) * SPAN_CODES / (span_counts - 2);
      write_register(STEP_UP, 8'($rtoi(written * 4 + 0.5)));
      write_register(STEP_DOWN, 8'($rtoi(written * 4 + 0.5)));
      $display("%s at %s: band %0d, band step %0.2f LSB written as %0.2f", current, corner, first_band, true_step, written);
    end

    read_register(to > from ? STEP_DOWN : STEP_UP, prior_step);
    released = releases;
    counted = windows;
    hops_seen = 0;
    learned = 0;
    dco.ramp_start_ns = $realtime;
    dco.ramp_end_ns = $realtime + ramp_us * 1.0e3;
    dco.temperature_end = to;
    lost = 0;
    while ($realtime < dco.ramp_end_ns + 2000.0) begin
      @(posedge ref_clk);
      if (!locked)
        lost++;
      if (wrapper.menhir_logic.sequencer.learn && wrapper.menhir_logic.sequencer.step_close)
        learned++;
    end
    read_register(STATUS, value);
    hops = value >> 4;
    $display("%s at %s: %0d hops from band %0d to %0d over %0.0f us, lock lost for %0d cycles", current, corner,
             hops_seen, first_band, band, ramp_us, lost);
    check(lost == 0, $sformatf("lock lost for %0d cycles", lost));
    check(releases == released, $sformatf("divider released %0d times, so the preset ran again", releases - released));
    check(windows == counted, $sformatf("%0d count windows, so a band search or preset ran", windows - counted));
    check(hops_seen >= least_hops && hops == hops_seen % 16, $sformatf("%0d hops, %0d in the status, at least %0d wanted", hops_seen, hops, least_hops));
    check(to > from ? band > first_band : band < first_band, $sformatf("band %0d from %0d", band, first_band));

    // A learned step is within an LSB or 5% of the dco's. The ramps, about a thousand times faster than a die's,
    // drag the tracking loop at up to half of its integral's reach, which can unbalance the lock windows around a
    // hop; the logic then learns from no hop, as from one under a supply step, and the step written or counted
    // before the ramp stays.
    read_register(to > from ? STEP_DOWN : STEP_UP, value);
    lsb = (dco.settled_mhz(band, HIGH_CODE) - dco.settled_mhz(band, LOW_CODE)) / SPAN_CODES;
    true_step = to > from ? (dco.settled_mhz(band, 32) - dco.settled_mhz(band - 1, 32)) / lsb
                          : (dco.settled_mhz(band + 1, 32) - dco.settled_mhz(band, 32)) / lsb;
    allowed = true_step * 0.05 > 1.0 ? true_step * 0.05 : 1.0;
    $display("%s at %s: %0d of %0d hops learned, band step %0.2f LSB, %0.2f true, %0.2f before the ramp", current,
             corner, learned, hops_seen, value / 4.0, true_step, prior_step / 4.0);
    if (learned == 0)
      check(value == prior_step, $sformatf("band step %0.2f LSB with no hop learned, %0.2f before the ramp", value / 4.0,
                                       prior_step / 4.0));
    else
      check(value / 4.0 >= true_step - allowed && value / 4.0 <= true_step + allowed,
            $sformatf("learned band step %0.2f LSB, %0.2f true", value / 4.0, true_step));
    hold_lock(1000, 0.05);
    end_case();
  endtask

  // a restart written just before opens the loop within a few edges
  task automatic wait_open();
    for (int cycle = 0; cycle < 4 && loop_closed; cycle++)
      @(posedge ref_clk);
    check(!loop_closed && !locked, "loop still closed after a restart");
  endtask

  // The target at fine code `code` of the calibrated band: a cold start counts the span and the band steps, then
  // the target moves to that code and a restart from the stored band counts the preset there. Scaling the law
  // leaves the span and the band steps in LSB as counted.
  task automatic lock_at_code(input real code, input bit hops, output int home);
    int closure, taken;
    dco_fitted(temperature, 1.0);
    start(16);
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    home = band;
    dco_fitted(temperature, 4000.0 / dco.law_mhz(home, code));
    write_register(BAND, 8'(home));
    write_register(CONTROL, (hops ? HOP_ENABLE : 8'h00) | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | COUNT_PRESET | RESTART);
    wait_open();
    wait_lock(2000, taken);
    repeat (200) @(posedge ref_clk);
    check(band == home && fine >= code - 4 && fine <= code + 4,
          $sformatf("locked at band %0d fine %0d, band %0d fine %0.0f wanted", band, fine, home, code));
  endtask

  // band step of a hop up into band `to`, in LSB of that band
  function automatic real step_into(input int to);
    return (dco.settled_mhz(to, 32) - dco.settled_mhz(to - 1, 32))
           / ((dco.settled_mhz(to, HIGH_CODE) - dco.settled_mhz(to, LOW_CODE)) / SPAN_CODES);
  endfunction

  // 35 mV of supply lost over 1 us from lock at fine code `code`: the needed code rises by about 10 LSB, past the
  // rail from 56. The loop keeps or regains lock without a restart: a slip's preset that would clamp moves the
  // band, and a code near the rail hops in whatever closed gear it is in. With hops disabled only the preset's
  // band move can bring the loop back.
  task automatic supply_ramp(input real code, input bit hops);
    int home, released, counted, lost, taken;
    real needed;
    begin_case($sformatf("35 mV supply ramp over 1 us from lock code %0.0f, hops %s", code,
                         hops ? "enabled" : "disabled"));
    lock_at_code(code, hops, home);
    released = releases;
    counted = windows;
    dco.supply_share = SUPPLY_SHARE_35MV;
    dco.supply_start_ns = $realtime;
    dco.supply_end_ns = $realtime + 1000.0;
    lost = 0;
    repeat (6000) begin
      @(posedge ref_clk);
      if (!locked)
        lost++;
    end
    needed = dco.ideal_fine(home, 4000.0);
    $display("%s at %s: band %0d to %0d, fine %0d (%0.1f needed in band %0d), lock lost for %0d cycles, %0d presets counted",
             current, corner, home, band, fine, needed, home, lost, windows - counted);
    check(locked && tracking && !cal_fail, "no lock in the tracking gear 23 us after the ramp");
    check(needed <= 57.0 || band == home + 1, $sformatf("band %0d with %0.1f needed in band %0d", band, needed, home));
    hold_lock(1000, 0.05);
    end_case();
  endtask

  // A slow temperature ramp from lock at fine code 53 makes one hop up. The band step is written `share` off the
  // law's; on a clean hop the logic learns it back and stores the band and the averaged fine code, so that a start
  // from the stored codes then locks with no count. With disturb, the frequency steps 20 MHz down 20 cycles after
  // the hop, inside the learning interval, which must not reach the stored step.
  task automatic hop_learning(input real share, input bit disturb);
    int home, taken, counted, released, written_code, stored_band, stored_fine, hop_cycle;
    logic [7:0] value;
    real true_step, allowed, degrees;
    if (disturb)
      begin_case("frequency step of 20 MHz while a hop is learned");
    else
      begin_case($sformatf("one hop with the band step written %0.0f%% high, then a start from the stored codes",
                           share * 100));
    lock_at_code(53.0, 1'b1, home);
    true_step = step_into(home + 1);
    written_code = $rtoi(true_step * (1.0 + share) * 4 + 0.5);
    write_register(STEP_UP, 8'(written_code));
    write_register(STEP_DOWN, 8'(written_code));

    // six codes' worth of frequency lost over 40,000 cycles, about 0.6 kHz a cycle, which the tracking gear follows
    // with balanced lock windows
    degrees = 6.0 * (dco.settled_mhz(home, HIGH_CODE) - dco.settled_mhz(home, LOW_CODE)) / SPAN_CODES
              / dco.settled_mhz(home, 53) / -DRIFT_PER_DEGREE;
    hops_seen = 0;
    hop_cycle = -1;
    dco.ramp_start_ns = $realtime;
    dco.ramp_end_ns = $realtime + 40000 * REF_PERIOD;
    dco.temperature_end = temperature + degrees;
    while ($realtime < dco.ramp_end_ns + 8000.0) begin
      @(posedge ref_clk);
      if (wrapper.menhir_logic.sequencer.hop_start && hop_cycle < 0)
        hop_cycle = ref_cycles;
      if (disturb && hop_cycle >= 0 && ref_cycles == hop_cycle + 20)
        dco.offset_mhz = -20.0;
    end
    read_register(STEP_UP, value);
    allowed = true_step * 0.05 > 1.0 ? true_step * 0.05 : 1.0;
    $display("%s at %s: %0d hop from band %0d to %0d, band step %0.2f LSB written as %0.2f, stored %0.2f", current,
             corner, hops_seen, home, band, true_step, written_code / 4.0, value / 4.0);
    check(hops_seen == 1 && band == home + 1, $sformatf("%0d hops, band %0d from %0d", hops_seen, band, home));
    check(value / 4.0 >= true_step - allowed && value / 4.0 <= true_step + allowed,
          $sformatf("band step %0.2f LSB stored, %0.2f true", value / 4.0, true_step));
    check(locked && tracking, "no lock in the tracking gear after the ramp");
    if (!disturb) begin
      read_register(BAND, value);
      stored_band = value;
      read_register(FINE, value);
      stored_fine = value;
      check(stored_band == band && stored_fine >= int'(fine) - 4 && stored_fine <= int'(fine) + 4,
            $sformatf("stored band %0d fine %0d, band %0d fine %0d in use", stored_band, stored_fine, band, fine));
      counted = windows;
      released = releases;
      write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | RESTART);
      wait_open();
      wait_lock(1000, taken);
      $display("%s at %s: stored band %0d fine %0d, tracking %0d cycles after the restart", current, corner,
               stored_band, stored_fine, taken);
      check(windows == counted && releases == released + 1 && band == stored_band,
            $sformatf("start from the stored codes: %0d counts, %0d divider releases, band %0d", windows - counted,
                      releases - released, band));
    end
    hold_lock(1000, 0.05);
    end_case();
  endtask

  // the disturbance gear is armed by a balanced lock window in the tracking gear
  task automatic wait_armed(input int cycles, output int taken);
    taken = -1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      if (wrapper.menhir_logic.sequencer.armed) begin
        taken = cycle;
        break;
      end
    end
    check(taken >= 0, $sformatf("disturbance gear not armed in %0d cycles", cycles));
  endtask

  // The dco frequency steps by `share` and steps back `cycles` later. A step that gives a run of 32 must move the
  // loop into the acquisition gear and back to tracking once each way, with the lock flag held, no slip, no hop
  // and no count; a smaller one must leave the gear alone.
  task automatic frequency_step(input real share, input bit shift, input int cycles);
    int released, counted, lost, shifted, slipped, shifted_at, back;
    string part;
    begin_case($sformatf("frequency step of %0.3f%% in tracking", share * 100));
    released = releases;
    counted = windows;
    hops_seen = 0;
    for (int index = 0; index < 2; index++) begin
      part = index == 0 ? "step" : "release";
      dco.offset_mhz = index == 0 ? share * 4000.0 : 0.0;
      shifted = shifts;
      slipped = slips;
      lost = 0;
      shifted_at = -1;
      back = -1;
      longest_run = 0;
      worst_phase = 0.0;
      for (int cycle = 0; cycle < cycles; cycle++) begin
        @(posedge ref_clk);
        if (!locked)
          lost++;
        if (shifted_at < 0 && shifts > shifted)
          shifted_at = cycle;
        if (back < 0 && shifted_at >= 0 && tracking)
          back = cycle;
      end
      $display("%s at %s, %s: %0d shifts, acquisition gear %0d and tracking %0d cycles after it, longest run %0d, feedback within %0.0f ps, lock lost for %0d cycles, %0d slips",
               current, corner, part, shifts - shifted, shifted_at, back, longest_run, worst_phase * 1e3, lost,
               slips - slipped);
      if (shift)
        check(shifts - shifted == 1 && back >= 0,
              $sformatf("%s: %0d shifts into the acquisition gear, tracking %0d cycles after it", part,
                        shifts - shifted, back));
      else
        check(shifts == shifted, $sformatf("%s: %0d shifts into the acquisition gear, longest run %0d", part,
                                           shifts - shifted, longest_run));
      check(lost == 0 && slips == slipped, $sformatf("%s: lock lost for %0d cycles, %0d slips", part, lost,
                                                     slips - slipped));
      check(locked && tracking && wrapper.menhir_logic.sequencer.armed,
            $sformatf("%s: locked %0d, tracking %0d, armed %0d at the end", part, locked, tracking,
                      wrapper.menhir_logic.sequencer.armed));
    end
    check(releases == released && windows == counted && hops_seen == 0,
          $sformatf("%0d divider releases, %0d count windows, %0d hops", releases - released, windows - counted,
                    hops_seen));
    end_case();
  endtask

  // Lock at fine code 32 and a long settled stretch, whose limit cycle must never shift the gear, then a step too
  // small for a run of 32 and steps of 0.35% up and down, the short-term supply sensitivity allowed for 10 mV
  task automatic disturbance_gear();
    int home, taken, shifted;
    begin_case("settled tracking");
    lock_at_code(32.0, 1'b1, home);
    wait_armed(1000, taken);
    shifted = shifts;
    longest_run = 0;
    hold_lock(SETTLED_CYCLES, 0.05);
    $display("%s at %s: %0d shifts over %0d cycles, longest run %0d", current, corner, shifts - shifted,
             SETTLED_CYCLES, longest_run);
    check(shifts == shifted, $sformatf("%0d shifts into the acquisition gear, longest run %0d", shifts - shifted,
                                       longest_run));
    end_case();
    frequency_step(SMALL_STEP, 1'b0, 1500);
    frequency_step(0.0035, 1'b1, 1500);
    frequency_step(-0.0035, 1'b1, 1500);
    begin_case("lock held after the frequency steps");
    hold_lock(1000, 0.05);
    end_case();
  endtask

  // A 0.48% step, the ring's whole move for 10 mV of supply at ss_hot, 10 cycles after the tracking gear starts
  // from an uneven narrowing gear. The loop restarts from its stored codes and the dco moves by `lsb_share` of a
  // fine LSB as the narrowing gear starts, which its proportional path holds with uneven decisions and its integral
  // only partly takes up, so the hand-over must carry the rest. The tracking gear must start armed and take the
  // step with one shift into the acquisition gear and back, the lock flag held and no slip.
  task automatic step_after_entry(input real lsb_share, input real share);
    int home, taken, shifted, slipped, lost, early_count, narrow_count, shifted_at, back, entry_run;
    real lsb_mhz;
    begin_case($sformatf("%0.2f%% step 10 cycles into tracking after a narrowing gear %0.2f LSB off", share * 100,
                         lsb_share));
    lock_at_code(32.0, 1'b1, home);
    lsb_mhz = dco.law_mhz(home, 33.0) - dco.law_mhz(home, 32.0);
    write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | COUNT_PRESET | RESTART);
    wait_open();
    for (int cycle = 0; cycle < 4000 && wrapper.menhir_logic.gear != 2'd1; cycle++)
      @(posedge ref_clk);
    check(wrapper.menhir_logic.gear == 2'd1, "no narrowing gear after the restart");
    dco.offset_mhz = lsb_share * lsb_mhz;
    shifted = shifts;
    slipped = slips;
    early_count = 0;
    narrow_count = 0;
    while (!tracking && narrow_count < 400) begin
      @(posedge ref_clk);
      narrow_count++;
      if (early)
        early_count++;
    end
    check(tracking && wrapper.menhir_logic.sequencer.armed,
          $sformatf("tracking %0d, armed %0d after %0d cycles of narrowing gear", tracking,
                    wrapper.menhir_logic.sequencer.armed, narrow_count));
    longest_run = 0;
    repeat (10) @(posedge ref_clk);
    entry_run = longest_run;
    dco.offset_mhz = lsb_share * lsb_mhz + share * 4000.0;
    lost = 0;
    shifted_at = -1;
    back = -1;
    for (int cycle = 0; cycle < 1500; cycle++) begin
      @(posedge ref_clk);
      if (!locked)
        lost++;
      if (shifted_at < 0 && shifts > shifted)
        shifted_at = cycle;
      if (back < 0 && shifted_at >= 0 && tracking)
        back = cycle;
    end
    $display("%s at %s: narrowing gear %0d cycles, %0d early; longest run %0d in the first 10 tracking cycles; %0d shifts, acquisition gear %0d and tracking %0d cycles after the step, lock lost for %0d cycles, %0d slips",
             current, corner, narrow_count, early_count, entry_run, shifts - shifted, shifted_at, back, lost,
             slips - slipped);
    check(shifts - shifted == 1 && back >= 0,
          $sformatf("%0d shifts into the acquisition gear, tracking %0d cycles after it", shifts - shifted, back));
    check(lost == 0 && slips == slipped, $sformatf("lock lost for %0d cycles, %0d slips", lost, slips - slipped));
    check(locked && tracking && wrapper.menhir_logic.sequencer.armed,
          $sformatf("locked %0d, tracking %0d, armed %0d at the end", locked, tracking,
                    wrapper.menhir_logic.sequencer.armed));
    dco.offset_mhz = 0.0;
    end_case();
  endtask

  // a stored span below the counted minimum of 12 would put every preset on a rail: the failure flag rises
  task automatic span_too_small(input bit search);
    int cycle;
    logic [7:0] value;
    begin_case(search ? "stored span of 8 with a band search" : "stored span of 8 from the stored band");
    dco_fitted(temperature, 1.0);
    start(16);
    write_register(SPAN, 8'd8);
    write_register(CONTROL, search ? HOP_ENABLE | SKIP_SPAN | RESTART
                                   : HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | COUNT_PRESET | RESTART);
    for (cycle = 0; cycle < 2000 && !cal_fail; cycle++)
      @(posedge ref_clk);
    check(cal_fail, "no cal_fail");
    expect_no_lock(2000);
    read_register(STATUS, value);
    check((value & (CALIBRATED | FAILED)) == FAILED, $sformatf("status %02h", value));
    $display("%s at %s: cal_fail %0d cycles after the restart", current, corner, cycle);
    end_case();
  endtask

  // rst_n in the middle of tracking resets every output at once, and a cold start follows
  task automatic reset_in_tracking();
    int closure, taken;
    logic [7:0] value;
    begin_case("reset in tracking");
    dco_fitted(temperature, 1.0);
    start(16);
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    repeat (200) @(posedge ref_clk);
    write_register(RATIO, 8'd18);
    write_register(TIMING, 8'h00);
    #1.3;
    rst_n = 1'b0;
    #0.01;
    check(mmd_rst === 1'b1 && loop_closed === 1'b0 && locked === 1'b0 && tracking === 1'b0 && cal_fail === 1'b0,
          "outputs not reset at once");
    check(known(), "unknown output in reset");
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    read_register(RATIO, value);
    check(value == 8'd16 && ratio == 5'd16, $sformatf("ratio %0d after reset", value));
    read_register(TIMING, value);
    check(value == 8'h01, $sformatf("timing %02h after reset", value));
    wait_closed(8000, closure);
    wait_lock(1000, taken);
    repeat (200) @(posedge ref_clk);
    hold_lock(1000, 0.05);
    end_case();
  endtask

  function automatic real real_argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "logic_bench: +%s missing", name);
    return value;
  endfunction

  function automatic bit selected(input string name);
    string wanted;
    wanted = {",", name, ","};
    for (int index = 0; index + wanted.len() <= cases.len(); index++)
      if (cases.substr(index, index + wanted.len() - 1) == wanted)
        return 1'b1;
    return 1'b0;
  endfunction

  // no case may run away
  initial begin
    #10.0e6;
    $fatal(1, "logic_bench: still running at 10 ms");
  end

  initial begin
    int divide;
    if (!$value$plusargs("corner=%s", corner))
      $fatal(1, "logic_bench: +corner missing");
    if (!$value$plusargs("cases=%s", cases))
      $fatal(1, "logic_bench: +cases missing");
    cases = {",", cases, ","};
    dco.period_base = real_argument("period_base");
    dco.period_band = real_argument("period_band");
    dco.period_band2 = real_argument("period_band2");
    dco.period_fine = real_argument("period_fine");
    dco.period_fine_band = real_argument("period_fine_band");
    dco.period_fine2 = real_argument("period_fine2");
    dco.tau_ns = real_argument("band_tau_s") * 1.0e9;
    dco.band_delay_ns = real_argument("band_delay_s") * 1.0e9;
    dco.retime_cycles = $rtoi(real_argument("retime_cycles"));
    clock_to_q = real_argument("clock_to_q_s") * 1.0e9;
    dco.clock_to_q_ns = clock_to_q;
    detector_offset = real_argument("detector_offset_s") * 1.0e9;
    temperature = real_argument("temp");
    if (clock_to_q + detector_offset <= 0.0 || clock_to_q + detector_offset >= REF_PERIOD / 2)
      $fatal(1, "logic_bench: detector sampling at %0.3f ns after the reference edge", clock_to_q + detector_offset);
    dco_fitted(temperature, 1.0);

    rst_n = 1'bx;
    #0.1;
    rst_n = 1'b0;
    #1;
    current = "reset";
    check(known(), "unknown output in reset");

    if (selected("cold"))
      for (int index = 0; index < 3; index++) begin
        divide = index == 0 ? 16 : index == 1 ? 12 : 18;
        cold_start(divide);
      end
    if (selected("preset12"))
      preset_error(12);
    if (selected("preset16"))
      preset_error(16);
    if (selected("stored"))
      for (divide = 12; divide <= 18; divide++)
        stored_preset(divide);
    if (selected("unreachable")) begin
      unreachable(1'b1);
      unreachable(1'b0);
    end
    if (selected("stuck")) begin
      stuck(4090.0);
      stuck(3910.0);
    end
    if (selected("slip"))
      slip_relock();
    if (selected("stopped"))
      stopped_ring();
    // the ramps run across the whole range, away from the corner's own end of it
    if (selected("drift")) begin
      if (temperature > 25.0)
        drift(125.0, -40.0, 400.0, 1'b0);
      else
        drift(-40.0, 125.0, 400.0, 1'b0);
    end
    if (selected("hop")) begin
      if (temperature > 25.0)
        drift(temperature, temperature - 70.0, 170.0, 1'b1);
      else
        drift(temperature, temperature + 70.0, 170.0, 1'b1);
    end
    if (selected("reset"))
      reset_in_tracking();
    if (selected("railed")) begin
      supply_ramp(50.0, 1'b1);
      supply_ramp(56.0, 1'b1);
      supply_ramp(56.0, 1'b0);
    end
    if (selected("learning"))
      hop_learning(0.06, 1'b0);
    if (selected("disturbed"))
      hop_learning(0.0, 1'b1);
    if (selected("step"))
      disturbance_gear();
    if (selected("entry")) begin
      step_after_entry(0.4, 0.0048);
      step_after_entry(-0.4, -0.0048);
    end
    if (selected("span"))
      for (int index = 0; index < 2; index++)
        span_too_small(index == 0);
    if (selected("cold20"))
      cold_start(20);
    if (selected("stored20")) begin
      stored_preset(20);
      stored_codes(20);
    end
    if (selected("drift20")) begin
      if (temperature > 25.0)
        drift(125.0, -40.0, 400.0, 1'b0, 20);
      else
        drift(-40.0, 125.0, 400.0, 1'b0, 20);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
