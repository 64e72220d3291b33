`timescale 1ns / 1fs

// f = scale / (base + (31 - band) * band_cap + (63 - fine) * fine_cap), so a code bit at 1 removes
// capacitance and raises the frequency, the fine step grows as f squared, and a band step is nearly
// the same number of fine steps in every band
module dco_model (
  input  logic [4:0] band,
  input  logic [5:0] fine,
  input  logic [4:0] ratio,
  input  logic       mmd_rst,
  output logic       fb_clk,
  output logic       count_clk
);

  localparam real INTEGRATION_NS = 0.25;

  real scale = 4.0e6;
  real base_cap = 704.5;
  real band_cap = 20.0;
  real fine_cap = 0.9125;
  real tau_ns = 10.0;
  real drift_per_degree = -0.0009;
  real temperature_start = 25.0;
  real temperature_end = 25.0;
  real ramp_start_ns = 0.0;
  real ramp_end_ns = 1.0;
  real offset_mhz = 0.0;
  bit frozen = 1'b0;
  real frozen_mhz = 4000.0;
  real fb_delay_ns = 0.05;

  real last_fb_rise = -1.0e9;
  longint fb_rises = 0;

  real band_from, band_to, band_since;
  real edge_time, period, cell_period, rise_time;
  event cycle_started;

  // a point (band, fine) at mhz, with its fine LSB and a band step as a share of the frequency
  task automatic configure(input int band_point, input int fine_point, input real mhz, input real lsb_mhz,
                           input real step);
    real total;
    total = 1000.0;
    fine_cap = total * lsb_mhz / mhz;
    band_cap = total * step;
    base_cap = total - (31 - band_point) * band_cap - (63 - fine_point) * fine_cap;
    scale = mhz * total;
    offset_mhz = 0.0;
    frozen = 1'b0;
    temperature_start = 25.0;
    temperature_end = 25.0;
    band_to = (31 - int'(band)) * band_cap;
    band_from = band_to;
  endtask

  function automatic real temperature(input real t);
    if (t <= ramp_start_ns)
      return temperature_start;
    if (t >= ramp_end_ns)
      return temperature_end;
    return temperature_start + (temperature_end - temperature_start) * (t - ramp_start_ns) / (ramp_end_ns - ramp_start_ns);
  endfunction

  function automatic real band_level(input real t);
    return band_to + (band_from - band_to) * $exp(-(t - band_since) / tau_ns);
  endfunction

  function automatic real mhz_at(input real t, input int fine_code);
    real capacitance;
    if (frozen)
      return frozen_mhz;
    capacitance = base_cap + band_level(t) + (63 - fine_code) * fine_cap;
    return scale / capacitance * (1.0 + drift_per_degree * (temperature(t) - 25.0)) + offset_mhz;
  endfunction

  // settled frequency of any code, for the checks
  function automatic real settled_mhz(input int band_code, input int fine_code);
    real capacitance;
    capacitance = base_cap + (31 - band_code) * band_cap + (63 - fine_code) * fine_cap;
    return scale / capacitance * (1.0 + drift_per_degree * (temperature($realtime) - 25.0)) + offset_mhz;
  endfunction

  // fine code, as a real number, that gives mhz in a band
  function automatic real ideal_fine(input int band_code, input real mhz);
    real capacitance;
    capacitance = scale * (1.0 + drift_per_degree * (temperature($realtime) - 25.0)) / (mhz - offset_mhz);
    return 63.0 - (capacitance - base_cap - (31 - band_code) * band_cap) / fine_cap;
  endfunction

  initial begin
    band_since = 0.0;
    band_from = 0.0;
    band_to = 0.0;
  end

  always @(band)
    if (^band !== 1'bx) begin
      band_from = band_level($realtime);
      band_to = (31 - int'(band)) * band_cap;
      band_since = $realtime;
    end

  // time for ratio dco cycles from t0, integrated while the band settles
  function automatic real divider_period(input real t0, input int cycles);
    real phase, t, rate;
    if (t0 - band_since > 30.0 * tau_ns)
      return cycles * 1.0e3 / mhz_at(t0, fine);
    phase = 0.0;
    t = t0;
    forever begin
      rate = mhz_at(t + INTEGRATION_NS / 2, fine) * 1.0e-3;
      if (phase + rate * INTEGRATION_NS >= cycles)
        return t + (cycles - phase) / rate - t0;
      phase += rate * INTEGRATION_NS;
      t += INTEGRATION_NS;
    end
  endfunction

  // divider: its first edge comes ratio dco cycles after mmd_rst falls
  always begin
    fb_clk = 1'b0;
    wait (mmd_rst === 1'b0);
    edge_time = $realtime;
    period = divider_period(edge_time, ratio);
    while (mmd_rst === 1'b0) begin
      edge_time += period;
      #(edge_time + fb_delay_ns - $realtime);
      if (mmd_rst === 1'b0) begin
        fb_clk = 1'b1;
        last_fb_rise = $realtime;
        fb_rises++;
        period = divider_period(edge_time, ratio);
        cell_period = period / ratio;
        -> cycle_started;
        #(period / 2);
        fb_clk = 1'b0;
      end
    end
  end

  // second cell: floor(ratio / 4) rising edges a divider period, four dco cycles apart
  always @(cycle_started) begin : second_cell
    real start, spacing;
    int edges;
    start = $realtime;
    spacing = cell_period;
    edges = ratio >> 2;
    for (int index = 0; index < edges && mmd_rst === 1'b0; index++) begin
      #(start + 4 * index * spacing - $realtime);
      count_clk = 1'b1;
      #(2 * spacing);
      count_clk = 1'b0;
    end
  end

  initial count_clk = 1'b0;

endmodule
