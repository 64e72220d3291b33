`timescale 1ns / 1fs

// Two frequency laws. The capacitance law is f = scale / (base + (31 - band) * band_cap + (63 - fine) * fine_cap),
// so a code bit at 1 removes capacitance, the fine step grows as f squared, and a band step is nearly the same
// number of fine steps in every band. The fitted law is the loop model's period polynomial in band and fine code.
module dco_model (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [5:0] fine,
  input  logic [4:0] ratio,
  input  logic       mmd_rst,
  output logic       fb_clk,
  output logic       count_clk
);

  // capacitance law
  real scale = 4.0e6;
  real base_cap = 704.5;
  real band_cap = 20.0;
  real fine_cap = 0.9125;

  // fitted law, period in seconds
  bit fitted = 1'b0;
  real period_base = 0.0;
  real period_band = 0.0;
  real period_band2 = 0.0;
  real period_fine = 0.0;
  real period_fine_band = 0.0;
  real period_fine2 = 0.0;

  // band settling, drift and faults
  real tau_ns = 10.0;
  real band_delay_ns = 0.0;
  real drift_per_degree = -0.0009;
  real temperature_reference = 25.0;
  real temperature_start = 25.0;
  real temperature_end = 25.0;
  real ramp_start_ns = 0.0;
  real ramp_end_ns = 1.0;
  real frequency_scale = 1.0;
  // a supply ramp, as the share of the frequency that it takes away, reached linearly from supply_start_ns to
  // supply_end_ns
  real supply_share = 0.0;
  real supply_start_ns = 1.0e15;
  real supply_end_ns = 2.0e15;
  real offset_mhz = 0.0;
  bit frozen = 1'b0;
  real frozen_mhz = 4000.0;

  // divider output retimed this many dco cycles after the count ends, and the retime flop's delay
  int retime_cycles = 0;
  real clock_to_q_ns = 0.05;

  real last_fb_rise = -1.0e9;
  longint fb_rises = 0;

  real band_from = 0.0, band_to = 0.0, band_since = 0.0;
  int fine_used = 0;
  real phase = 0.0, phase_time = 0.0;
  int divide = 16;
  real period_ns = 4.0;

  // a point (band, fine) at mhz, with its fine LSB and a band step as a share of the frequency
  task automatic configure(input int band_point, input real fine_point, input real mhz, input real lsb_mhz,
                           input real step);
    real total;
    total = 1000.0;
    fitted = 1'b0;
    fine_cap = total * lsb_mhz / mhz;
    band_cap = total * step;
    base_cap = total - (31 - band_point) * band_cap - (63 - fine_point) * fine_cap;
    scale = mhz * total;
    frequency_scale = 1.0;
    offset_mhz = 0.0;
    supply_share = 0.0;
    frozen = 1'b0;
    temperature_start = temperature_reference;
    temperature_end = temperature_reference;
    if (^band !== 1'bx) begin
      band_from = band;
      band_to = band;
    end
  endtask

  function automatic real temperature(input real t);
    if (t <= ramp_start_ns)
      return temperature_start;
    if (t >= ramp_end_ns)
      return temperature_end;
    return temperature_start + (temperature_end - temperature_start) * (t - ramp_start_ns) / (ramp_end_ns - ramp_start_ns);
  endfunction

  // band term as a real band code, which lags the code by band_delay_ns and then settles with tau_ns
  function automatic real band_level(input real t);
    if (t <= band_since)
      return band_from;
    return band_to + (band_from - band_to) * $exp(-(t - band_since) / tau_ns);
  endfunction

  function automatic real law_mhz(input real band_code, input real fine_code);
    if (fitted)
      return 1.0e-6 / (period_base + period_band * band_code + period_band2 * band_code * band_code
                       + (period_fine + period_fine_band * band_code) * fine_code + period_fine2 * fine_code * fine_code);
    return scale / (base_cap + (31.0 - band_code) * band_cap + (63.0 - fine_code) * fine_cap);
  endfunction

  function automatic real supply_factor(input real t);
    if (t <= supply_start_ns)
      return 1.0;
    if (t >= supply_end_ns)
      return 1.0 - supply_share;
    return 1.0 - supply_share * (t - supply_start_ns) / (supply_end_ns - supply_start_ns);
  endfunction

  function automatic real mhz_of(input real band_code, input real fine_code, input real t);
    if (frozen)
      return frozen_mhz;
    return frequency_scale * law_mhz(band_code, fine_code) * (1.0 + drift_per_degree * (temperature(t) - temperature_reference))
           * supply_factor(t) + offset_mhz;
  endfunction

  // settled frequency of any code, for the checks
  function automatic real settled_mhz(input int band_code, input int fine_code);
    return mhz_of(band_code, fine_code, $realtime);
  endfunction

  // fine code, as a real number, that gives mhz in a band (the law rises with the fine code)
  function automatic real ideal_fine(input int band_code, input real mhz);
    real low, high, middle;
    low = -64.0;
    high = 127.0;
    repeat (60) begin
      middle = (low + high) / 2;
      if (mhz_of(band_code, middle, $realtime) < mhz)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2;
  endfunction

  function automatic real rate_at(input real t);
    return mhz_of(band_level(t), fine_used, t) * 1.0e-3;
  endfunction

  function automatic bit settling(input real t);
    real left;
    left = band_level(t) - band_to;
    return t < band_since || left > 1.0e-6 || left < -1.0e-6;
  endfunction

  // The phase is integrated in dco cycles, so a code change acts from the moment that it is made, also in the
  // middle of a divider period. A period fixed by the code at its start would hold a change back a whole period
  // whenever the feedback edge leads, and bias the averaged code of the acquisition gear. While the band settles
  // the phase is integrated in steps of an eighth of the time constant.
  function automatic real step_after(input real t);
    real step;
    step = tau_ns / 8.0;
    if (t < band_since && band_since - t < step)
      step = band_since - t;
    return step > 1.0e-6 ? step : 1.0e-6;
  endfunction

  // the phase at time stop, from the phase at time t
  function automatic real phase_at(input real start_phase, input real t, input real stop);
    real p, step;
    p = start_phase;
    while (t < stop && settling(t)) begin
      step = step_after(t);
      if (t + step > stop)
        step = stop - t;
      p += rate_at(t + step / 2) * step;
      t += step;
    end
    if (t < stop)
      p += rate_at(t) * (stop - t);
    return p;
  endfunction

  // time at which the phase reaches target, from the phase at time t
  function automatic real time_of(input real start_phase, input real t, input real target);
    real p, step, rate;
    p = start_phase;
    while (settling(t)) begin
      step = step_after(t);
      rate = rate_at(t + step / 2);
      if (p + rate * step >= target)
        return t + (target - p) / rate;
      p += rate * step;
      t += step;
    end
    return t + (target - p) / rate_at(t);
  endfunction

  // Edges of one divider period in dco cycles from its start: the second cell's output rises every four cycles
  // floor(ratio / 4) times and stays high for two, and the retimed output rises retime_cycles after the count ends
  // and falls half a period later. Neither moves in the period that follows the release.
  typedef enum {TAP_RISE, TAP_FALL, FB_RISE, FB_FALL} edge_t;

  int edges = 0;
  int edge_offset[16];
  edge_t edge_kind[16];
  int next_edge = 0;
  longint next_period = 1;

  task automatic list_edges();
    int offset;
    edge_t kind;
    edges = 0;
    for (int index = 0; index < divide / 4; index++) begin
      edge_offset[edges] = 4 * index;
      edge_kind[edges++] = TAP_RISE;
      edge_offset[edges] = 4 * index + 2;
      edge_kind[edges++] = TAP_FALL;
    end
    edge_offset[edges] = retime_cycles;
    edge_kind[edges++] = FB_RISE;
    edge_offset[edges] = retime_cycles + divide / 2;
    edge_kind[edges++] = FB_FALL;
    for (int last = edges - 1; last > 0; last--)
      for (int index = 0; index < last; index++)
        if (edge_offset[index] > edge_offset[index + 1]) begin
          offset = edge_offset[index];
          kind = edge_kind[index];
          edge_offset[index] = edge_offset[index + 1];
          edge_kind[index] = edge_kind[index + 1];
          edge_offset[index + 1] = offset;
          edge_kind[index + 1] = kind;
        end
    next_edge = 0;
    next_period = 1;
  endtask

  initial begin
    fb_clk = 1'b0;
    count_clk = 1'b0;
  end

  always @(posedge fb_clk) begin
    last_fb_rise = $realtime;
    fb_rises++;
  end

  // The codes change only on reference edges, so each edge plans the divided clocks' edges up to the next one
  // and leaves them to delayed assignments. The codes act CODE_DELAY_NS after the edge.
  localparam real CODE_DELAY_NS = 0.001;

  bit running = 1'b0;

  always @(posedge ref_clk) begin : planner
    real now, stop, when, cursor_phase, cursor_time, rate;
    longint count;
    bit moving;
    #(CODE_DELAY_NS);
    now = $realtime;
    if (running && phase_time < now)
      phase = phase_at(phase, phase_time, now);
    phase_time = now;
    if (^band !== 1'bx && band_to != band) begin
      band_from = band_level(now);
      band_to = band;
      band_since = now + band_delay_ns;
    end
    if (mmd_rst !== 1'b0) begin
      running = 1'b0;
      fb_clk = 1'b0;
      count_clk = 1'b0;
    end else begin
      if (!running) begin
        running = 1'b1;
        divide = ratio;
        list_edges();
        phase = 0.0;
      end
      fine_used = fine;

      stop = now + period_ns;
      moving = settling(now) || settling(stop);
      rate = rate_at(now);
      cursor_phase = phase;
      cursor_time = now;
      forever begin
        count = next_period * divide + edge_offset[next_edge];
        when = moving ? time_of(cursor_phase, cursor_time, count) : cursor_time + (count - cursor_phase) / rate;
        if (when >= stop)
          break;
        cursor_phase = count;
        cursor_time = when;
        case (edge_kind[next_edge])
          TAP_RISE: count_clk <= #(when - now) 1'b1;
          TAP_FALL: count_clk <= #(when - now) 1'b0;
          FB_RISE:  fb_clk <= #(when - now + clock_to_q_ns) 1'b1;
          FB_FALL:  fb_clk <= #(when - now + clock_to_q_ns) 1'b0;
        endcase
        next_edge++;
        if (next_edge == edges) begin
          next_edge = 0;
          next_period++;
        end
      end
      phase = moving ? phase_at(cursor_phase, cursor_time, stop) : cursor_phase + rate * (stop - cursor_time);
      phase_time = stop;
    end
  end

endmodule
