`timescale 1ns / 1fs

module rtl_test;

  localparam real REF_PERIOD = 4.0;
  localparam real FIRST_EDGE = REF_PERIOD / 2;
  localparam int TOP_BAND = 31;
  localparam int LOW_CODE = 16;
  localparam int HIGH_CODE = 48;
  localparam int SPAN_CODES = HIGH_CODE - LOW_CODE;
  localparam int COUNT_CYCLES = 1024;

  // register map
  localparam logic [3:0] CONTROL = 4'd0, RATIO = 4'd1, BAND = 4'd2, FINE = 4'd3, SPAN = 4'd4, GAIN = 4'd5,
                         STEP_UP = 4'd6, STEP_DOWN = 4'd7, STATUS = 4'd8, PROPORTIONAL = 4'd9,
                         TIMING = 4'd10, TRACK_GAIN = 4'd11, UNIT = 4'd12;
  localparam logic [7:0] RESTART = 8'h01, HOP_ENABLE = 8'h02, SKIP_SEARCH = 8'h04, SKIP_SPAN = 8'h08,
                         SKIP_STEPS = 8'h10, COUNT_PRESET = 8'h20;
  localparam logic [7:0] LOCKED = 8'h01, TRACKING = 8'h02, CALIBRATED = 8'h04, FAILED = 8'h08;
  localparam logic [7:0] TRACK_GAIN_RESET = 8'd10;

  typedef enum {DETECTOR, ALWAYS_EARLY, ALWAYS_LATE} pattern_t;

  int errors = 0;
  string only = "";

  logic ref_clk = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic reg_write = 1'b0;
  logic [3:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic fb_clk, count_clk;
  logic [21:0] dout;

  // outputs through the wrapper's documented bit map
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

  pattern_t pattern = DETECTOR;
  int ref_cycles = 0;
  real last_ref_rise = 0.0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL %0t: %s", $time, message);
    end
  endtask

  // Icarus reads $isunknown of a concatenation as 1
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

  // detector: the feedback edge against the reference edge, retimed for half a cycle
  logic phase_early = 1'b0;

  always @(posedge ref_clk)
    phase_early = $realtime - dco.last_fb_rise < REF_PERIOD / 2;

  always @(negedge ref_clk)
    case (pattern)
      DETECTOR:     early = phase_early;
      ALWAYS_EARLY: early = 1'b1;
      ALWAYS_LATE:  early = 1'b0;
    endcase

  // wrapper bit map, both ways, and unknown outputs; the lock flag is never set with the loop open
  always @(posedge ref_clk) begin
    #0.5;
    if (rst_n === 1'b1) begin
      check(known(), "unknown output");
      check(!(locked && !loop_closed), "lock flag set with the loop open");
      check(dout === {wrapper.menhir_logic.bias_start, wrapper.menhir_logic.cal_fail, wrapper.menhir_logic.loop_closed, wrapper.menhir_logic.tracking,
                      wrapper.menhir_logic.locked, wrapper.menhir_logic.mmd_rst, wrapper.menhir_logic.ratio,
                      wrapper.menhir_logic.fine, wrapper.menhir_logic.band}, "wrapper output map");
      check({wrapper.menhir_logic.reg_wdata, wrapper.menhir_logic.reg_addr, wrapper.menhir_logic.reg_write,
             wrapper.menhir_logic.early, wrapper.menhir_logic.rst_n, wrapper.menhir_logic.ref_clk}
            === {reg_wdata, reg_addr, reg_write, early, rst_n, ref_clk}, "wrapper input map");
    end
  end

  // the divided clocks are compared just after their own edges
  always @(fb_clk) #0.001 check(wrapper.menhir_logic.fb_clk === fb_clk, "wrapper input map of fb_clk");
  always @(count_clk) #0.001 check(wrapper.menhir_logic.count_clk === count_clk, "wrapper input map of count_clk");

  real last_band_change = 0.0, last_fine_change = 0.0;

  always @(band) last_band_change = $realtime;
  always @(fine) last_fine_change = $realtime;

  // divider release right after a reference edge, and the fine lines that it starts from
  int releases = 0;
  logic [5:0] fine_at_release = '0;
  real fine_held = 0.0;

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

  // the bias's start falls before the settling that precedes every count
  real last_start_fall = -1.0e9;
  always @(negedge bias_start)
    last_start_fall = $realtime;

  // every count window opens at least 16 reference cycles after the last band or fine change. The count
  // it reads was sampled a cycle and a half before the edge that opens the window
  int windows = 0, window_cycles = 0, last_window = 0;
  logic counted_before = 1'b0;

  always @(posedge ref_clk) begin
    #0.001;
    if (rst_n === 1'b1 && wrapper.menhir_logic.sequencer.count_window.counting && !counted_before) begin
      windows++;
      check($realtime - 1.5 * REF_PERIOD - last_band_change >= 16 * REF_PERIOD - 0.01,
            $sformatf("count window opened %0.1f cycles after a band change",
                      ($realtime - 1.5 * REF_PERIOD - last_band_change) / REF_PERIOD));
      check($realtime - 1.5 * REF_PERIOD - last_fine_change >= 16 * REF_PERIOD - 0.01,
            $sformatf("count window opened %0.1f cycles after a fine change",
                      ($realtime - 1.5 * REF_PERIOD - last_fine_change) / REF_PERIOD));
      check(bias_start === 1'b0 && $realtime - last_start_fall >= 8 * REF_PERIOD - 0.01,
            $sformatf("count window opened %0.1f cycles after the bias's start fell",
                      ($realtime - last_start_fall) / REF_PERIOD));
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

  // phase of each feedback edge against the nearest reference edge
  real worst_phase = 0.0;

  always @(posedge fb_clk) begin : phase_watch
    real error;
    error = $realtime - (FIRST_EDGE + REF_PERIOD * $floor(($realtime - FIRST_EDGE) / REF_PERIOD + 0.5));
    if (error < 0)
      error = -error;
    if (error > worst_phase)
      worst_phase = error;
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

  task automatic reset_logic();
    pattern = DETECTOR;
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;

    // writes land once the reset synchroniser has let go
    repeat (2) @(negedge ref_clk);
  endtask

  // The bias's start is high through reset and for 16 edges after the reset synchroniser lets go
  task automatic bias_start_from_reset();
    int high = 0;
    rst_n = 1'b0;
    repeat (3) begin
      @(negedge ref_clk);
      check(bias_start === 1'b1, "bias_start low in reset");
    end
    rst_n = 1'b1;
    while (bias_start === 1'b1 && high < 100) begin
      @(negedge ref_clk);
      high++;
    end
    check(high >= 17 && high <= 19, $sformatf("bias_start high for %0d edges after reset", high));
    $display("bias start: high through reset and for %0d edges after it", high);
  endtask

  // a point of the dco law and the fine code and frequency that the loop should settle at
  task automatic dco_typical();
    dco.configure(17, 46, 4000.0, 3.65, 0.02);
    dco.tau_ns = 10.0;
  endtask

  task automatic wait_closed(input string name, input int cycles, output int taken);
    taken = -1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      if (loop_closed) begin
        taken = cycle;
        break;
      end
    end
    check(taken >= 0, $sformatf("%s: loop not closed in %0d cycles", name, cycles));
  endtask

  task automatic wait_lock(input string name, input int cycles, output int taken);
    taken = -1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge ref_clk);
      if (locked && tracking) begin
        taken = cycle;
        break;
      end
    end
    check(taken >= 0, $sformatf("%s: no lock in %0d cycles", name, cycles));
  endtask

  task automatic expect_no_lock(input string name, input int cycles);
    int lock_cycles = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (locked)
        lock_cycles++;
    end
    check(lock_cycles == 0, $sformatf("%s: locked for %0d cycles", name, lock_cycles));
  endtask

  task automatic hold_lock(input string name, input int cycles, input real phase_limit);
    int lost = 0;
    worst_phase = 0.0;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (!locked || !tracking)
        lost++;
    end
    check(lost == 0, $sformatf("%s: out of lock for %0d of %0d cycles", name, lost, cycles));
    check(worst_phase < phase_limit, $sformatf("%s: feedback %0.1f ps from the reference", name, worst_phase * 1e3));
  endtask

  // counts over a long window, as the logic makes them
  function automatic real counts(input real mhz, input int divide);
    return mhz * 1.0e-3 * (divide / 4) / divide * COUNT_CYCLES * REF_PERIOD;
  endfunction

  // calibration results against the dco law
  task automatic check_calibration(input string name, input int divide);
    logic [7:0] value;
    int chosen, lower, preset, span, step_up, unit, gain, proportional, scaled;
    real target, below, above, resolution, ideal, true_span, true_step, lsb, expected, smallest, largest;
    read_register(STATUS, value);
    check((value & (CALIBRATED | FAILED)) == CALIBRATED, $sformatf("%s: status %02h after calibration", name, value));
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
    check(band == chosen, $sformatf("%s: band %0d against stored %0d", name, band, chosen));

    // nearer of the two bracketing bands, unless they are within two search counts of each other
    target = 250.0 * divide;
    lower = -1;
    for (int code = 0; code <= TOP_BAND; code++)
      if (dco.settled_mhz(code, 32) <= target)
        lower = code;
    below = target - dco.settled_mhz(lower, 32);
    above = dco.settled_mhz(lower + 1, 32) - target;
    resolution = 2 * 1.0e3 * divide / (divide / 4) / (256 * REF_PERIOD);
    if (above - below > resolution)
      check(chosen == lower, $sformatf("%s: band %0d chosen, %0d is nearer", name, chosen, lower));
    else if (below - above > resolution)
      check(chosen == lower + 1, $sformatf("%s: band %0d chosen, %0d is nearer", name, chosen, lower + 1));
    else
      check(chosen == lower || chosen == lower + 1, $sformatf("%s: band %0d brackets nothing", name, chosen));

    // preset within 4 codes of the code that gives the target
    ideal = dco.ideal_fine(chosen, target);
    $display("%s: band %0d, preset fine %0d against %0.2f, span %0d counts, band step %0.2f LSB", name, chosen, preset,
             ideal, span, step_up / 4.0);
    check(preset >= ideal - 4.0 && preset <= ideal + 4.0, $sformatf("%s: preset %0d, %0.2f wanted", name, preset, ideal));

    // span, band step and unit step within the counting error, and the tracking step the tracking gain itself
    true_span = counts(dco.settled_mhz(chosen, HIGH_CODE) - dco.settled_mhz(chosen, LOW_CODE), divide);
    check(span >= true_span - 2.5 && span <= true_span + 2.5, $sformatf("%s: span %0d counts, %0.2f true", name, span, true_span));
    lsb = (dco.settled_mhz(chosen, HIGH_CODE) - dco.settled_mhz(chosen, LOW_CODE)) / SPAN_CODES;
    if (chosen < TOP_BAND) begin
      true_step = counts(dco.settled_mhz(chosen + 1, 32) - dco.settled_mhz(chosen, 32), divide);
      smallest = (true_step - 2) * SPAN_CODES / (true_span + 2) - 0.25;
      largest = (true_step + 2) * SPAN_CODES / (true_span - 2) + 0.25;
      check(step_up / 4.0 >= smallest && step_up / 4.0 <= largest,
            $sformatf("%s: band step %0.2f LSB, %0.2f to %0.2f from the counts", name, step_up / 4.0, smallest, largest));
    end
    expected = 96.0 / 1048576.0 * target / lsb * 256;
    expected = expected < 8 ? 8 : expected > 51 ? 51 : expected;
    check(unit >= expected * 0.9 - 0.5 && unit <= expected * 1.1 + 0.5,
          $sformatf("%s: unit step %0d/256 LSB, %0.1f expected", name, unit, expected));
    scaled = gain < 8 ? 8 : gain > 51 ? 51 : gain;
    check(proportional == scaled,
          $sformatf("%s: tracking step %0d/256 LSB from a tracking gain of %0d, whatever the unit step of %0d", name,
                    proportional, gain, unit));
  endtask

  task automatic cold_start(input int divide, input int track_gain = TRACK_GAIN_RESET);
    string name;
    int taken, closure;
    name = $sformatf("cold start at ratio %0d", divide);
    if (track_gain != TRACK_GAIN_RESET)
      name = $sformatf("%s, tracking gain %0d", name, track_gain);
    dco_typical();
    reset_logic();
    if (divide != 16 || track_gain != TRACK_GAIN_RESET) begin
      write_register(RATIO, 8'(divide));
      write_register(TRACK_GAIN, 8'(track_gain));
      write_register(CONTROL, HOP_ENABLE | RESTART);
    end
    wait_closed(name, 8000, closure);
    check(ratio == divide, $sformatf("%s: ratio output %0d", name, ratio));
    check_calibration(name, divide);
    wait_lock(name, 1000, taken);
    $display("%s: loop closed %0d cycles after reset, tracking %0d cycles later", name, closure, taken);
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 2000, 0.05);
  endtask

  // Writes outside 12 to 20 leave the ratio register alone, so a restart after them calibrates at the last ratio
  // taken, here 20 after a lock at 16
  task automatic ratio_out_of_range();
    string name = "ratio writes of 0, 11, 21, 31 and 52 after 20";
    int closure, taken;
    logic [7:0] value;
    logic [7:0] stray[5] = '{8'd0, 8'd11, 8'd21, 8'd31, 8'd52};
    locked_typical(name);
    write_register(RATIO, 8'd20);
    for (int index = 0; index < 5; index++)
      write_register(RATIO, stray[index]);
    read_register(RATIO, value);
    check(value == 8'd20 && ratio == 5'd16, $sformatf("%s: register %0d, ratio output %0d before the restart", name,
                                                      value, ratio));
    write_register(CONTROL, HOP_ENABLE | RESTART);
    for (int cycle = 0; cycle < 4 && loop_closed; cycle++)
      @(posedge ref_clk);
    check(!loop_closed, $sformatf("%s: loop still closed after the restart", name));
    wait_closed(name, 8000, closure);
    check(ratio == 5'd20, $sformatf("%s: ratio output %0d", name, ratio));
    check_calibration(name, 20);
    wait_lock(name, 1000, taken);
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 1000, 0.05);
  endtask

  // A band search with the span count skipped takes the stored span, and the band register must hold the band that
  // the search chose and the loop locks in, not the band of the count after it (the step up's), nor the old home
  // (with the preset counted). The stored band before the search is 5, far from the chosen one.
  task automatic search_span_skipped(input bit preset_counted);
    string name;
    int taken, span;
    logic [7:0] value;
    name = preset_counted ? "search with the span skipped and the preset counted"
                          : "search with the span skipped";
    dco_typical();
    reset_logic();
    span = $rtoi(counts(dco.settled_mhz(17, HIGH_CODE) - dco.settled_mhz(17, LOW_CODE), 16) + 0.5);
    write_register(BAND, 8'd5);
    write_register(SPAN, 8'(span));
    write_register(CONTROL, preset_counted ? HOP_ENABLE | SKIP_SPAN | SKIP_STEPS | COUNT_PRESET | RESTART
                                           : HOP_ENABLE | SKIP_SPAN | RESTART);
    wait_closed(name, 8000, taken);
    wait_lock(name, 2000, taken);
    read_register(BAND, value);
    $display("%s: band register %0d, band in use %0d", name, value, band);
    check(value == 8'(band) && band != 5'd5, $sformatf("%s: band register %0d, band in use %0d", name, value, band));
    check(dco.settled_mhz(band, 0) <= 4000.0 && dco.settled_mhz(band, 63) >= 4000.0,
          $sformatf("%s: band %0d does not reach the target", name, band));
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 1000, 0.05);
  endtask

  // a restart written in tracking clears the lock flag on the edge that opens the loop, so a status read
  // right after the write shows no lock
  task automatic restart_status();
    string name;
    int taken;
    logic [7:0] value;
    name = "status read after a restart in tracking";
    dco_typical();
    reset_logic();
    wait_closed(name, 8000, taken);
    wait_lock(name, 1000, taken);
    repeat (100) @(posedge ref_clk);
    write_register(CONTROL, HOP_ENABLE | RESTART);
    read_register(STATUS, value);
    check((value & LOCKED) == 0 && !locked && !loop_closed,
          $sformatf("%s: status %02h, lock %0d, loop closed %0d", name, value, locked, loop_closed));
  endtask

  task automatic preset_error(input int divide, input real lsb, input real step, input real position);
    string name;
    int closure;
    name = $sformatf("preset at ratio %0d, %0.2f MHz LSB, target %0.2f band steps up", divide, lsb, position);
    dco.configure(12, 32, 250.0 * divide / (1.0 + position * step), lsb, step);
    reset_logic();
    if (divide != 16) begin
      write_register(RATIO, 8'(divide));
      write_register(CONTROL, HOP_ENABLE | RESTART);
    end
    wait_closed(name, 8000, closure);
    check_calibration(name, divide);
  endtask

  task automatic unreachable(input real mhz, input int end_band, input int end_fine);
    string name;
    int closed = 0;
    name = $sformatf("target out of range, band %0d at %0.0f MHz", end_band, mhz);
    dco_typical();
    dco.configure(end_band, 32, mhz, 3.65, 0.02);
    reset_logic();
    for (int cycle = 0; cycle < 6000 && !cal_fail; cycle++)
      @(posedge ref_clk);
    check(cal_fail, $sformatf("%s: no cal_fail", name));
    repeat (2000) begin
      @(posedge ref_clk);
      if (loop_closed || locked || !cal_fail)
        closed++;
    end
    check(closed == 0, $sformatf("%s: loop closed or lock for %0d cycles", name, closed));
    check(band == end_band && fine == end_fine, $sformatf("%s: left at band %0d fine %0d", name, band, fine));
  endtask

  // a dco that the fine code does not move fails at the fine-step count
  task automatic no_fine_step();
    string name = "fine code without effect";
    dco_typical();
    dco.fine_cap = 0.0;
    reset_logic();
    for (int cycle = 0; cycle < 6000 && !cal_fail; cycle++)
      @(posedge ref_clk);
    check(cal_fail, $sformatf("%s: no cal_fail", name));
    expect_no_lock(name, 1000);
    check(!loop_closed, $sformatf("%s: loop closed", name));
  endtask

  task automatic locked_typical(input string name, input int window_code = 1);
    int closure, taken;
    dco_typical();
    reset_logic();
    if (window_code != 1) begin
      write_register(TIMING, 8'(window_code));
      write_register(CONTROL, HOP_ENABLE | RESTART);
    end
    wait_closed(name, 8000, closure);
    wait_lock(name, 1000, taken);
    repeat (200) @(posedge ref_clk);
  endtask

  // a dco stuck 90 MHz away beats against the reference, and must never read as lock
  task automatic offset_90(input real mhz, input int window_code);
    string name;
    int cycle;
    name = $sformatf("dco stuck at %0.0f MHz, %0d-cycle lock windows", mhz, 16 << window_code);
    locked_typical(name, window_code);
    dco.frozen_mhz = mhz;
    dco.frozen = 1'b1;
    for (cycle = 0; cycle < 1000 && locked; cycle++)
      @(posedge ref_clk);
    check(!locked, $sformatf("%s: lock kept", name));
    expect_no_lock(name, 20000);
  endtask

  // a 40 MHz step slips, the preset runs again at the same band, and the loop locks again
  task automatic slip_relock();
    string name = "slip and relock";
    int cycle, taken, released, counted;
    logic [4:0] held_band;
    locked_typical(name);
    held_band = band;
    released = releases;
    dco.offset_mhz = 40.0;
    for (cycle = 0; cycle < 1000 && locked; cycle++)
      @(posedge ref_clk);
    check(!locked, $sformatf("%s: lock kept after the step", name));
    counted = windows;
    wait_lock(name, 4000, taken);
    check(releases == released + 1, $sformatf("%s: %0d divider releases", name, releases - released));
    check(windows == counted + 1 && last_window == 256,
          $sformatf("%s: %0d count windows, the last of %0d cycles", name, windows - counted, last_window));
    check(band == held_band, $sformatf("%s: band moved from %0d to %0d", name, held_band, band));
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 2000, 0.05);
  endtask

  // the ring drifts 0.09% per degree over 165 degrees, with the band step misjudged by the worst counting
  // error in the direction that adds to the drag of the ring supply's settling, and the band hops keep lock
  // with no new band search
  task automatic drift(input int divide, input real lsb_mhz, input real step, input real from, input real to,
                       input real ramp_us, input real tau);
    string name;
    int closure, taken, lost, released, hops, first_band, learned, written_code;
    logic [7:0] value;
    real lsb, true_step, step_counts, span_counts, written, allowed;
    name = $sformatf("drift %0.0f to %0.0f C at ratio %0d, tau %0.0f ns", from, to, divide, tau);
    dco.configure(12, 32, 250.0 * divide, lsb_mhz, step);
    dco.tau_ns = tau;
    dco.temperature_start = from;
    dco.temperature_end = to;
    dco.ramp_start_ns = 1.0e12;
    dco.ramp_end_ns = 2.0e12;
    reset_logic();
    if (divide != 16) begin
      write_register(RATIO, 8'(divide));
      write_register(CONTROL, HOP_ENABLE | RESTART);
    end
    wait_closed(name, 8000, closure);
    wait_lock(name, 1000, taken);
    repeat (200) @(posedge ref_clk);

    // the largest step that the counts can give
    first_band = band;
    span_counts = counts(dco.settled_mhz(first_band, HIGH_CODE) - dco.settled_mhz(first_band, LOW_CODE), divide);
    step_counts = counts(dco.settled_mhz(first_band + 1, 32) - dco.settled_mhz(first_band, 32), divide);
    true_step = step_counts * SPAN_CODES / span_counts;
    written = (step_counts + 2) * SPAN_CODES / (span_counts - 2);
    written_code = $rtoi(written * 4 + 0.5);
    write_register(STEP_UP, 8'(written_code));
    write_register(STEP_DOWN, 8'(written_code));
    $display("%s: band %0d, band step %0.2f LSB written as %0.2f", name, first_band, true_step, written);

    released = releases;
    hops_seen = 0;
    learned = 0;
    dco.ramp_start_ns = $realtime;
    dco.ramp_end_ns = $realtime + ramp_us * 1.0e3;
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
    $display("%s: %0d hops to band %0d over %0.0f us, lock lost for %0d cycles", name, hops_seen, band, ramp_us, lost);
    check(lost == 0, $sformatf("%s: lock lost for %0d cycles", name, lost));
    check(releases == released, $sformatf("%s: divider released %0d times, so the preset ran again", name, releases - released));
    check(hops_seen >= 5 && hops == hops_seen % 16, $sformatf("%s: %0d hops, %0d in the status", name, hops_seen, hops));
    check(to > from ? band > first_band : band < first_band, $sformatf("%s: band %0d from %0d", name, band, first_band));

    // The ramp, a thousand times faster than any real one, drags the tracking loop so hard that its lock windows
    // do not balance, and the band settling of tens of nanoseconds drags each hop, so the logic learns from no hop
    // and the written step stays. A step that was learned would be within an LSB or 5% of the dco's. The logic
    // bench's learning case learns a wrongly written step on a hop with balanced windows.
    read_register(to > from ? STEP_DOWN : STEP_UP, value);
    lsb = (dco.settled_mhz(band, HIGH_CODE) - dco.settled_mhz(band, LOW_CODE)) / SPAN_CODES;
    true_step = to > from ? (dco.settled_mhz(band, 32) - dco.settled_mhz(band - 1, 32)) / lsb
                          : (dco.settled_mhz(band + 1, 32) - dco.settled_mhz(band, 32)) / lsb;
    allowed = true_step * 0.05 > 1.0 ? true_step * 0.05 : 1.0;
    $display("%s: %0d of %0d hops learned, band step %0.2f LSB, %0.2f true", name, learned, hops_seen, value / 4.0,
             true_step);
    if (learned == 0)
      check(value == 8'(written_code),
            $sformatf("%s: band step %0.2f LSB with no hop learned, %0.2f written", name, value / 4.0, written));
    else
      check(value / 4.0 >= true_step - allowed && value / 4.0 <= true_step + allowed,
            $sformatf("%s: learned band step %0.2f LSB, %0.2f true", name, value / 4.0, true_step));
    hold_lock(name, 1000, 0.05);
    dco.ramp_start_ns = 0.0;
    dco.ramp_end_ns = 1.0;
    dco.temperature_start = 25.0;
    dco.temperature_end = 25.0;
  endtask

  // rst_n in the middle of tracking resets every output at once, and a cold start follows
  task automatic reset_in_tracking();
    string name = "reset in tracking";
    int closure, taken;
    logic [7:0] value, previous;
    locked_typical(name);
    read_register(PROPORTIONAL, previous);
    write_register(RATIO, 8'd18);
    write_register(TRACK_GAIN, 8'd64);
    read_register(PROPORTIONAL, value);
    check(value == previous, $sformatf("%s: tracking step %0d after the tracking gain was written, %0d before it",
                                       name, value, previous));
    #1.3;
    rst_n = 1'b0;
    #0.01;
    check(mmd_rst === 1'b1 && loop_closed === 1'b0 && locked === 1'b0 && tracking === 1'b0 && cal_fail === 1'b0,
          $sformatf("%s: outputs not reset at once", name));
    check(known(), $sformatf("%s: unknown output in reset", name));
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    read_register(RATIO, value);
    check(value == 8'd16 && ratio == 5'd16, $sformatf("%s: ratio %0d after reset", name, value));
    read_register(CONTROL, value);
    check(value == HOP_ENABLE, $sformatf("%s: control %02h after reset", name, value));
    read_register(TRACK_GAIN, value);
    check(value == TRACK_GAIN_RESET, $sformatf("%s: tracking gain %0d after reset", name, value));
    wait_closed(name, 8000, closure);
    wait_lock(name, 1000, taken);
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 1000, 0.05);
  endtask

  // stored codes skip every count, which is how a short transistor run starts
  task automatic stored_codes(input int window_code, input int narrow_code);
    string name;
    int start, release_cycle, close_cycle, lock_cycle, track_cycle, counted, window, narrow;
    real release_time;
    window = 16 << window_code;
    narrow = 16 << narrow_code;
    name = $sformatf("start from stored codes, %0d-cycle lock windows, %0d-cycle narrowing gear", window, narrow);
    dco_typical();
    reset_logic();
    // a restart while the bias's start is high waits for its fall, so the writes follow it
    while (bias_start)
      @(negedge ref_clk);
    repeat (4) @(negedge ref_clk);
    write_register(BAND, 8'd17);
    write_register(FINE, 8'd44);
    write_register(SPAN, 8'd120);
    if (window_code != 1 || narrow_code != 0)
      write_register(TIMING, 8'(narrow_code << 2 | window_code));
    counted = windows;
    write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | RESTART);
    start = ref_cycles;
    for (int cycle = 0; cycle < 100 && !mmd_rst; cycle++)
      @(negedge ref_clk);
    for (int cycle = 0; cycle < 100 && mmd_rst; cycle++)
      @(negedge ref_clk);
    release_cycle = ref_cycles;
    release_time = last_ref_rise;
    check(band == 5'd17 && fine == 6'd44, $sformatf("%s: band %0d fine %0d at release", name, band, fine));
    check(release_time - last_band_change >= 30.0, $sformatf("%s: release %0.1f ns after the band change", name,
                                                              release_time - last_band_change));
    for (int cycle = 0; cycle < 100 && !loop_closed; cycle++)
      @(negedge ref_clk);
    close_cycle = ref_cycles;
    for (int cycle = 0; cycle < 1000 && !locked; cycle++)
      @(negedge ref_clk);
    lock_cycle = ref_cycles;
    for (int cycle = 0; cycle < 1000 && !tracking; cycle++)
      @(negedge ref_clk);
    track_cycle = ref_cycles;
    $display("%s: release %0d, closure %0d, lock %0d and tracking %0d cycles after the restart write", name,
             release_cycle - start, close_cycle - start, lock_cycle - start, track_cycle - start);
    check(release_cycle - start == 10, $sformatf("%s: release %0d cycles after restart", name, release_cycle - start));
    check(close_cycle - release_cycle == 2, $sformatf("%s: closure %0d cycles after release", name, close_cycle - release_cycle));
    check(wrapper.menhir_logic.lock_detect.window == window && lock_cycle - close_cycle >= 2 * window,
          $sformatf("%s: lock %0d cycles after closure", name, lock_cycle - close_cycle));
    // the narrowing gear lasts its cycles, then hands over at a sign change once it holds the mean of whole limit
    // cycles, which arms the disturbance gear, at most HANDOVER_WAIT (96) cycles later
    check(track_cycle - lock_cycle >= narrow + 1 && track_cycle - lock_cycle <= narrow + 1 + 96
          && wrapper.menhir_logic.sequencer.armed,
          $sformatf("%s: tracking %0d cycles after lock, armed %0d", name, track_cycle - lock_cycle,
                    wrapper.menhir_logic.sequencer.armed));
    check(windows == counted, $sformatf("%s: %0d count windows", name, windows - counted));
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 1000, 0.05);
  endtask

  // The stored band and span with the band-step counts skipped and the preset counted over a short window, which is
  // how the model bench's lock runs start. The target sits at fine code position of band 17.
  task automatic stored_preset(input int divide, input real lsb, input real step, input real position);
    string name;
    int start, release_cycle, close_cycle, track_cycle, counted, span;
    logic [7:0] value, up, down;
    real target, ideal;
    name = $sformatf("preset from the stored band at ratio %0d, %0.2f MHz LSB, target at fine %0.1f", divide, lsb,
                     position);
    target = 250.0 * divide;
    dco.configure(17, position, target, lsb, step);
    dco.tau_ns = 10.0;
    reset_logic();
    repeat (4) @(negedge ref_clk);
    span = $rtoi(counts(dco.settled_mhz(17, HIGH_CODE) - dco.settled_mhz(17, LOW_CODE), divide) + 0.5);
    write_register(BAND, 8'd17);
    write_register(FINE, 8'd32);
    write_register(SPAN, 8'(span));
    write_register(RATIO, 8'(divide));
    counted = windows;
    write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | COUNT_PRESET | RESTART);
    start = ref_cycles;
    for (int cycle = 0; cycle < 1000 && !mmd_rst; cycle++)
      @(negedge ref_clk);
    for (int cycle = 0; cycle < 1000 && mmd_rst; cycle++)
      @(negedge ref_clk);
    for (int cycle = 0; cycle < 1000 && !mmd_rst; cycle++)
      @(negedge ref_clk);
    for (int cycle = 0; cycle < 1000 && mmd_rst; cycle++)
      @(negedge ref_clk);
    release_cycle = ref_cycles;
    for (int cycle = 0; cycle < 100 && !loop_closed; cycle++)
      @(negedge ref_clk);
    close_cycle = ref_cycles;
    for (int cycle = 0; cycle < 2000 && !tracking; cycle++)
      @(negedge ref_clk);
    track_cycle = ref_cycles;

    read_register(FINE, value);
    ideal = dco.ideal_fine(17, target);
    $display("%s: preset fine %0d against %0.2f, release %0d, closure %0d and tracking %0d cycles after the restart write",
             name, value, ideal, release_cycle - start, close_cycle - start, track_cycle - start);
    check(value >= ideal - 4.0 && value <= ideal + 4.0, $sformatf("%s: preset %0d, %0.2f wanted", name, value, ideal));
    check(windows == counted + 1 && last_window == 256,
          $sformatf("%s: %0d count windows, the last of %0d cycles", name, windows - counted, last_window));
    check(release_cycle - start == 320 && close_cycle - release_cycle == 2,
          $sformatf("%s: release %0d and closure %0d cycles after the restart", name, release_cycle - start,
                    close_cycle - start));
    check(tracking && track_cycle - start <= 750, $sformatf("%s: tracking %0d cycles after the restart", name,
                                                            track_cycle - start));
    read_register(STEP_UP, up);
    read_register(STEP_DOWN, down);
    check(band == 5'd17 && up == 8'd88 && down == 8'd88, $sformatf("%s: band %0d, band steps %0d and %0d", name, band,
                                                                    up, down));
    repeat (200) @(posedge ref_clk);
    hold_lock(name, 1000, 0.05);
  endtask

  // the feedback's largest distance from the reference over the cycles after the shift to tracking
  task automatic narrowing_wander(input int narrow_code, input bit stored);
    string name;
    int closure, taken;
    name = $sformatf("wander after a %0d-cycle narrowing gear, %s", 16 << narrow_code,
                     stored ? "start from stored codes" : "cold start");
    dco_typical();
    reset_logic();
    repeat (4) @(negedge ref_clk);
    if (narrow_code != 0)
      write_register(TIMING, 8'(narrow_code << 2 | 1));
    if (stored) begin
      write_register(BAND, 8'd17);
      write_register(FINE, 8'd44);
      write_register(CONTROL, HOP_ENABLE | SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | RESTART);
    end else
      write_register(CONTROL, HOP_ENABLE | RESTART);
    wait_closed(name, 8000, closure);
    for (taken = 0; taken < 2000 && !tracking; taken++)
      @(posedge ref_clk);
    worst_phase = 0.0;
    repeat (1000) @(posedge ref_clk);
    $display("%s: feedback within %0.1f ps of the reference over 1000 cycles from the shift", name, worst_phase * 1e3);
    check(worst_phase < 0.02, $sformatf("%s: feedback %0.1f ps from the reference", name, worst_phase * 1e3));
  endtask

  // The disturbance gear is disarmed at closure and armed where the acquisition gear steps to the narrowing gear
  // and where the narrowing gear hands over to tracking on the mean of whole limit cycles. A 14 MHz step (0.35%) then moves the loop into the acquisition gear on a run of 32
  // with the lock flag held, and back through a narrowing gear of at least 64 cycles at the default timing, 128 at
  // the longest, and at most 64 more for the hand-over, to tracking, where it is armed again.
  task automatic disturbance(input int narrow_code);
    string name;
    int closure, taken, released, lost, shifted_at, narrow, back, armed_at;
    name = $sformatf("14 MHz step in tracking, %0d-cycle narrowing gear", 16 << narrow_code);
    dco_typical();
    reset_logic();
    if (narrow_code != 0) begin
      write_register(TIMING, 8'(narrow_code << 2 | 1));
      write_register(CONTROL, HOP_ENABLE | RESTART);
    end
    wait_closed(name, 8000, closure);
    wait_lock(name, 1000, taken);
    check(wrapper.menhir_logic.sequencer.armed, $sformatf("%s: not armed on entry to tracking", name));
    for (armed_at = 0; armed_at < 200 && !wrapper.menhir_logic.sequencer.armed; armed_at++)
      @(posedge ref_clk);
    check(wrapper.menhir_logic.sequencer.armed, $sformatf("%s: not armed 200 cycles into tracking", name));
    repeat (500) @(posedge ref_clk);

    released = releases;
    dco.offset_mhz = 14.0;
    lost = 0;
    shifted_at = -1;
    narrow = 0;
    back = -1;
    for (int cycle = 0; cycle < 1500; cycle++) begin
      @(posedge ref_clk);
      if (!locked || !loop_closed)
        lost++;
      if (shifted_at < 0 && wrapper.menhir_logic.gear == 2'd0) begin
        shifted_at = cycle;
        check(!wrapper.menhir_logic.sequencer.armed, $sformatf("%s: armed in the acquisition gear", name));
      end
      if (shifted_at >= 0 && back < 0 && wrapper.menhir_logic.gear == 2'd1)
        narrow++;
      if (shifted_at >= 0 && back < 0 && tracking)
        back = cycle;
    end
    $display("%s: armed %0d cycles into tracking, acquisition gear %0d cycles after the step, %0d cycles of narrowing gear, tracking %0d cycles after the step",
             name, armed_at, shifted_at, narrow, back);
    check(shifted_at >= 20 && shifted_at <= 40 && back > shifted_at,
          $sformatf("%s: acquisition gear %0d and tracking %0d cycles after the step", name, shifted_at, back));
    check(narrow >= (narrow_code < 2 ? 64 : 16 << narrow_code) && narrow <= (narrow_code < 2 ? 64 : 16 << narrow_code) + 64,
          $sformatf("%s: %0d cycles of narrowing gear on the return", name, narrow));
    check(lost == 0 && releases == released, $sformatf("%s: lock lost for %0d cycles, %0d divider releases", name,
                                                       lost, releases - released));
    check(wrapper.menhir_logic.sequencer.armed, $sformatf("%s: not armed again", name));
    dco.offset_mhz = 0.0;
    repeat (1000) @(posedge ref_clk);
    hold_lock(name, 500, 0.05);
  endtask

  // One-sided signs run the code to a rail and never lock. The dco is held on the reference so that no slip restarts
  // the preset. With hops enabled the code hops band after band towards the end band first, since the hop is
  // watched in every closed gear, and rails there; with hops disabled it rails in the band that it closed in.
  task automatic one_sided(input pattern_t signs, input int rail, input bit hops);
    string name;
    int taken, cycles, end_band;
    name = $sformatf("%s, hops %s", signs == ALWAYS_EARLY ? "always early" : "always late",
                     hops ? "enabled" : "disabled");
    dco_typical();
    reset_logic();
    if (!hops)
      write_register(CONTROL, RESTART);
    wait_closed(name, 8000, taken);
    end_band = hops ? (rail == 0 ? 0 : TOP_BAND) : band;
    dco.frozen_mhz = 4000.0;
    dco.frozen = 1'b1;
    pattern = signs;
    expect_no_lock(name, 2000);
    for (cycles = 0; cycles < 40000 && !(fine == rail && band == end_band); cycles++)
      @(posedge ref_clk);
    expect_no_lock(name, 200);
    $display("%s: band %0d, fine %0d after %0d more cycles", name, band, fine, cycles);
    check(fine == rail && loop_closed && band == end_band,
          $sformatf("%s: band %0d, fine %0d, off the rail", name, band, fine));
    pattern = DETECTOR;
  endtask

  // no case may run away
  initial begin
    #5.0e6;
    $fatal(1, "rtl_test: FAILED, still running at 5 ms");
  end

  function automatic bit selected(input string name);
    return only == "" || only == name;
  endfunction

  initial begin
    void'($value$plusargs("case=%s", only));

    // reset values before any clock
    rst_n = 1'bx;
    #0.1;
    rst_n = 1'b0;
    #1;
    check(known(), "unknown output in reset");
    check(mmd_rst === 1'b1 && loop_closed === 1'b0 && cal_fail === 1'b0, "divider not held in reset");
    check(bias_start === 1'b1, "bias start low in reset");
    if (selected("cold"))
      bias_start_from_reset();

    if (selected("cold")) begin
      cold_start(16);
      cold_start(12);
      cold_start(18);
      cold_start(16, 26);
    end
    if (selected("ratio20")) begin
      cold_start(20);
      cold_start(19);
      for (int position = 0; position < 4; position++)
        preset_error(20, 6.8, 0.042, position * 0.25);
      for (int index = 0; index < 3; index++)
        stored_preset(20, 5.7, 0.025, 7.6 + 23.9 * index);
      ratio_out_of_range();
    end
    if (selected("preset")) begin
      for (int position = 0; position < 4; position++)
        preset_error(12, 1.6, 0.023, position * 0.25);
      for (int position = 0; position < 4; position++)
        preset_error(16, 3.65, 0.02, position * 0.25);
    end
    if (selected("unreachable")) begin
      unreachable(3800.0, 31, 63);
      unreachable(4200.0, 0, 0);
      no_fine_step();
    end
    if (selected("offset")) begin
      offset_90(4090.0, 1);
      offset_90(3910.0, 1);
      offset_90(4090.0, 0);
      offset_90(3910.0, 0);
    end
    if (selected("slip"))
      slip_relock();
    if (selected("drift")) begin
      drift(16, 3.65, 0.02, -40.0, 125.0, 400.0, 30.0);
      drift(12, 1.6, 0.023, 125.0, -40.0, 400.0, 10.0);
    end
    if (selected("reset"))
      reset_in_tracking();
    if (selected("stored")) begin
      stored_codes(1, 0);
      stored_codes(0, 0);
      stored_codes(2, 2);
      stored_codes(3, 3);
    end
    if (selected("short")) begin
      for (int index = 0; index < 3; index++)
        stored_preset(16, 3.65, 0.02, 7.6 + 23.9 * index);
      for (int index = 0; index < 3; index++)
        stored_preset(12, 1.6, 0.023, 7.6 + 23.9 * index);
      stored_preset(18, 4.7, 0.02, 44.3);
    end
    if (selected("narrowing")) begin
      narrowing_wander(0, 1'b0);
      narrowing_wander(0, 1'b1);
      narrowing_wander(2, 1'b0);
      narrowing_wander(2, 1'b1);
    end
    if (selected("search")) begin
      search_span_skipped(1'b0);
      search_span_skipped(1'b1);
      restart_status();
    end
    if (selected("disturbance")) begin
      disturbance(0);
      disturbance(3);
    end
    if (selected("signs")) begin
      one_sided(ALWAYS_EARLY, 0, 1'b0);
      one_sided(ALWAYS_LATE, 63, 1'b0);
      one_sided(ALWAYS_EARLY, 0, 1'b1);
      one_sided(ALWAYS_LATE, 63, 1'b1);
    end

    if (errors != 0)
      $fatal(1, "rtl_test: %0d checks FAILED", errors);
    $display("rtl_test: all checks passed");
    $finish;
  end

endmodule
