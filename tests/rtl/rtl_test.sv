`timescale 1ns / 1ps

module rtl_test;

  localparam real REF_PERIOD = 4.0;
  localparam int FRACTION = 8;
  localparam int TOP_CODE = (64 << FRACTION) - 1;

  typedef enum {BALANCED, ALWAYS_EARLY, ALWAYS_LATE, PHASE} pattern_t;

  int errors = 0;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n;
  logic early = 1'b0;
  logic [4:0] preset_band = 5'd22;
  logic [5:0] preset_fine = 6'd37;
  logic [4:0] band, ratio;
  logic [5:0] fine;
  logic mmd_rst, locked, tracking, loop_closed;
  logic [19:0] dout;

  pattern_t pattern = BALANCED;
  real fb_period = REF_PERIOD;
  real last_fb_rise = 0.0;
  bit closed_loop = 1'b0;
  real dco_offset = 0.0;
  int ref_cycles = 0;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL %0t: %s", $time, message);
    end
  endtask

  // Icarus reads $isunknown of a concatenation as 1
  function automatic bit known();
    return (^{band, fine, ratio, mmd_rst, locked, tracking, loop_closed, dout}) !== 1'bx;
  endfunction

  // clocks and stimulus
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  always @(posedge ref_clk) ref_cycles++;

  // the divider restarts on the first reference edge after mmd_rst falls
  real fb_offset = 0.1;
  real fb_jitter = 0.0;
  real next_rise;
  int seed = 11;

  always begin
    fb_clk = 1'b0;
    wait (mmd_rst === 1'b0);
    next_rise = $realtime + REF_PERIOD + fb_offset;
    while (mmd_rst === 1'b0) begin
      #(next_rise + fb_jitter * ($random(seed) % 1001) / 1000.0 - $realtime);
      fb_clk = 1'b1;
      last_fb_rise = $realtime;
      #(fb_period / 2);
      fb_clk = 1'b0;
      next_rise += fb_period;
    end
  end

  // dco model: 4.0 GHz at fine code 32, 5 MHz a code, ratio 16
  always @(fine or dco_offset or closed_loop)
    if (closed_loop)
      fb_period = 16.0 / (4.0 + 0.005 * (int'(fine) - 32) + dco_offset);

  // detector decision, retimed for half a cycle
  logic phase_early;

  always @(posedge ref_clk)
    phase_early = $realtime - last_fb_rise < REF_PERIOD / 2;

  always @(negedge ref_clk)
    case (pattern)
      BALANCED:     early = ~early;
      ALWAYS_EARLY: early = 1'b1;
      ALWAYS_LATE:  early = 1'b0;
      PHASE:        early = phase_early;
    endcase

  menhir_logic dut (
    .ref_clk(ref_clk),
    .fb_clk(fb_clk),
    .rst_n(rst_n),
    .early(early),
    .preset_band(preset_band),
    .preset_fine(preset_fine),
    .band(band),
    .fine(fine),
    .ratio(ratio),
    .mmd_rst(mmd_rst),
    .locked(locked),
    .tracking(tracking),
    .loop_closed(loop_closed)
  );

  menhir_cosim wrapper (
    .din({preset_fine, preset_band, early, rst_n, fb_clk, ref_clk}),
    .dout(dout)
  );

  // wrapper port map and unknown outputs
  always @(posedge ref_clk) begin
    #0.5;
    if (rst_n) begin
      check(known(), "unknown output");
      check(dout === {loop_closed, tracking, locked, mmd_rst, ratio, fine, band}, "wrapper port map");
    end
  end

  // divider release timing
  real last_ref_rise = 0.0;
  int releases = 0;

  always @(posedge ref_clk) last_ref_rise = $realtime;

  always @(negedge mmd_rst) begin
    releases++;
    check($realtime == last_ref_rise, "mmd_rst released away from a reference edge");
  end

  // filter and dsm units
  logic unit_rst_n;
  logic filter_load = 1'b0, filter_enable = 1'b0, filter_early = 1'b0;
  logic [1:0] filter_gear = 2'd0;
  logic [5:0] filter_preset = '0;
  logic [13:0] filter_code, dsm_code = '0;
  logic [5:0] dsm_fine;

  loop_filter filter (
    .clk(ref_clk),
    .rst_n(unit_rst_n),
    .load(filter_load),
    .enable(filter_enable),
    .gear(filter_gear),
    .early(filter_early),
    .preset(filter_preset),
    .proportional_acquire(10'd256),
    .integral_acquire(10'd16),
    .proportional_narrow(10'd128),
    .integral_narrow(10'd4),
    .proportional_track(10'd26),
    .integral_track(10'd1),
    .code(filter_code)
  );

  dsm modulator (
    .clk(ref_clk),
    .rst_n(unit_rst_n),
    .code(dsm_code),
    .fine(dsm_fine)
  );

  task automatic reset_loop();
    closed_loop = 1'b0;
    fb_period = REF_PERIOD;
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
  endtask

  task automatic test_dsm(input int code, input int cycles);
    longint total = 0;
    longint error;
    @(negedge ref_clk) dsm_code = 14'(code);
    @(negedge ref_clk);
    repeat (cycles) begin
      @(negedge ref_clk);
      total += dsm_fine;
    end
    // the fraction above code 63 is lost to saturation
    error = total * 256 - longint'(cycles) * (code > (63 << 8) ? 63 << 8 : code);
    check(error <= 256 && error >= -256, $sformatf("dsm mean for code %0d off by %0d/256", code, error));
  endtask

  task automatic test_filter_step(input logic [1:0] gear, input int proportional, input int integral);
    int start = 32 << FRACTION;
    @(negedge ref_clk);
    filter_gear = gear;
    filter_enable = 1'b0;
    filter_load = 1'b1;
    filter_preset = 6'd32;
    @(negedge ref_clk);
    filter_load = 1'b0;
    filter_enable = 1'b1;
    filter_early = 1'b1;
    #0.1;
    // the integral holds until the first sign change after closure
    check(filter_code == start - proportional, $sformatf("early step in gear %0d gives %0d", gear, filter_code));
    @(negedge ref_clk);
    filter_early = 1'b0;
    #0.1;
    check(filter_code == start + integral + proportional, $sformatf("late step in gear %0d gives %0d", gear, filter_code));
    @(negedge ref_clk);
    #0.1;
    check(filter_code == start + 2 * integral + proportional, $sformatf("integral in gear %0d gives %0d", gear, filter_code));
  endtask

  task automatic test_filter_rails();
    @(negedge ref_clk);
    filter_gear = 2'd0;
    filter_enable = 1'b0;
    filter_load = 1'b1;
    filter_preset = 6'd0;
    @(negedge ref_clk);
    filter_load = 1'b0;
    filter_enable = 1'b1;
    filter_early = 1'b1;
    repeat (100) begin
      @(negedge ref_clk);
      check(filter_code == 0, "filter below the bottom rail");
    end
    filter_early = 1'b0;
    #0.1;
    check(filter_code == 16 + 256, "integral wound up at the bottom rail");
    @(negedge ref_clk);
    filter_load = 1'b1;
    filter_preset = 6'd63;
    @(negedge ref_clk);
    filter_load = 1'b0;
    repeat (100) begin
      @(negedge ref_clk);
      check(filter_code == TOP_CODE, "filter off the top rail");
    end
  endtask

  task automatic expect_no_lock(input string name, input int cycles);
    int lock_cycles = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (locked) lock_cycles++;
    end
    check(lock_cycles == 0, $sformatf("%s: locked for %0d cycles", name, lock_cycles));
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

  int taken, start_cycle, release_cycle, close_cycle;

  initial begin
    // reset values before any clock
    #0.1;
    rst_n = 1'b0;
    unit_rst_n = 1'b0;
    #1;
    check(known(), "unknown output in reset");
    check(mmd_rst === 1'b1 && loop_closed === 1'b0, "divider not held in reset");

    // dsm mean
    unit_rst_n = 1'b1;
    test_dsm(37 << 8 | 77, 2560);
    test_dsm(1, 2560);
    test_dsm(128, 2560);
    test_dsm(62 << 8 | 255, 2560);
    test_dsm(63 << 8 | 200, 2560);
    test_dsm(20 << 8, 256);

    // filter steps and rails
    test_filter_step(2'd0, 256, 16);
    test_filter_step(2'd1, 128, 4);
    test_filter_step(2'd2, 26, 1);
    test_filter_rails();

    // start-up sequence
    pattern = BALANCED;
    rst_n = 1'b0;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    start_cycle = ref_cycles;
    @(negedge mmd_rst);
    release_cycle = ref_cycles;
    check(band == preset_band && fine == preset_fine, "presets not applied before release");
    check(ratio == 5'd16, "default ratio");
    @(posedge loop_closed);
    close_cycle = ref_cycles;
    $display("release %0d and closure %0d reference cycles after reset", release_cycle - start_cycle, close_cycle - start_cycle);
    check(release_cycle - start_cycle == 10, "settle time");
    check(close_cycle - release_cycle == 2, "align time");
    check(!tracking, "closure not in the acquisition gear");

    // balanced signs lock after two windows
    wait_lock("balanced", 200, taken);
    $display("balanced pattern locked %0d cycles after closure", taken);
    // the first sign change, two windows, then 16 cycles in the narrowing gear
    check(taken >= 81 && taken <= 84, "lock time for the first sign change, two windows and the narrowing gear");
    repeat (200) @(posedge ref_clk);
    check(locked && tracking, "balanced pattern lost lock");

    // a slip drops lock and returns to acquisition
    fb_period = REF_PERIOD / 1.0225;
    repeat (80) @(posedge ref_clk);
    check(!locked && !tracking && loop_closed, "slip kept lock");
    expect_no_lock("balanced with 90 MHz offset", 2000);

    // feedback edges on both sides of the reference edge
    reset_loop();
    fb_offset = 0.0;
    fb_jitter = 0.02;
    wait_lock("jittered feedback", 200, taken);
    repeat (1000) @(posedge ref_clk);
    check(locked && tracking, "jittered feedback lost lock");
    fb_offset = 0.1;
    fb_jitter = 0.0;

    // one-sided signs
    reset_loop();
    pattern = ALWAYS_EARLY;
    expect_no_lock("always early", 2000);
    check(fine == 0, "always early leaves the code off the rail");
    reset_loop();
    pattern = ALWAYS_LATE;
    expect_no_lock("always late", 2000);
    check(fine == 63, "always late leaves the code off the rail");

    // signs of a free 90 MHz beat
    reset_loop();
    fb_period = REF_PERIOD / 1.0225;
    pattern = PHASE;
    expect_no_lock("beat at +90 MHz", 3000);
    reset_loop();
    fb_period = REF_PERIOD / 0.9775;
    pattern = PHASE;
    expect_no_lock("beat at -90 MHz", 3000);

    // a railed code drops lock
    reset_loop();
    preset_fine = 6'd1;
    pattern = BALANCED;
    wait_lock("near the rail", 200, taken);
    pattern = ALWAYS_EARLY;
    repeat (600) @(posedge ref_clk);
    check(!locked && !tracking, "railed code kept lock");

    // closed loop from 4 codes off
    preset_fine = 6'd32;
    reset_loop();
    pattern = PHASE;
    dco_offset = 0.020;
    closed_loop = 1'b1;
    wait_lock("closed loop 20 MHz off", 2000, taken);
    $display("closed loop locked %0d cycles after closure at fine %0d", taken, fine);
    repeat (2000) @(posedge ref_clk);
    check(locked && tracking, "closed loop lost lock");
    check(fine >= 26 && fine <= 30, $sformatf("closed loop settled at fine %0d", fine));

    check(releases == 8, $sformatf("%0d divider releases", releases));
    if (errors != 0)
      $fatal(1, "rtl_test: %0d checks failed", errors);
    $display("rtl_test: all checks passed");
    $finish;
  end

endmodule
