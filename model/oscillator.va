`include "disciplines.vams"

module oscillator(d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, r0, r1, r2, r3, r4, mmd_rst, deviation, fb, quarter,
                  error);
  input d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, r0, r1, r2, r3, r4, mmd_rst, deviation;
  output fb, quarter, error;
  electrical d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, r0, r1, r2, r3, r4, mmd_rst, deviation, fb, quarter, error;
  electrical phase, band_state, since;

  // period against code, in seconds
  parameter real period_base = 3.89e-10 from (0:inf);
  parameter real period_band = -7.557e-12;
  parameter real period_band2 = 0.0;
  parameter real period_fine = -2.333e-13;
  parameter real period_fine_band = 0.0;
  parameter real period_fine2 = 0.0;
  parameter real band_tau = 0.3e-9 from (0:inf);

  // divider, retime and detector
  parameter integer ratio = 0 from [0:31];
  parameter integer cycles = 0 from [0:4];
  parameter real detector_offset = 0.0;
  parameter real fref = 250e6 from (0:inf);
  parameter real tref = 0.0;
  parameter real lead = 0.0 from [-2e-9:2e-9];
  parameter real duty = 0.5 from (0:1);
  parameter real settle = 50e-12 from (0:inf);
  parameter real vhigh = 0.7 from (0:inf);

  real band, fine, divide, period, rate, reset, reference, retime, target, seen, cycle, count, quarters;

  analog begin
    band = min(max(V(d0) / vhigh, 0), 1) + 2 * min(max(V(d1) / vhigh, 0), 1)
         + 4 * min(max(V(d2) / vhigh, 0), 1) + 8 * min(max(V(d3) / vhigh, 0), 1)
         + 16 * min(max(V(d4) / vhigh, 0), 1);
    fine = min(max(V(d5) / vhigh, 0), 1) + 2 * min(max(V(d6) / vhigh, 0), 1)
         + 4 * min(max(V(d7) / vhigh, 0), 1) + 8 * min(max(V(d8) / vhigh, 0), 1)
         + 16 * min(max(V(d9) / vhigh, 0), 1) + 32 * min(max(V(d10) / vhigh, 0), 1);
    if (ratio > 0)
      divide = ratio;
    else
      divide = max(min(max(V(r0) / vhigh, 0), 1) + 2 * min(max(V(r1) / vhigh, 0), 1)
             + 4 * min(max(V(r2) / vhigh, 0), 1) + 8 * min(max(V(r3) / vhigh, 0), 1)
             + 16 * min(max(V(r4) / vhigh, 0), 1), 1);

    // band term lags the code by the ring supply's settling
    V(band_state) <+ idt((band - V(band_state)) / band_tau, 0);

    period = period_base + period_band * V(band_state) + period_band2 * V(band_state) * V(band_state)
           + (period_fine + period_fine_band * V(band_state)) * fine + period_fine2 * fine * fine;

    // deviation is a fractional frequency change, such as the ring's response to a supply step
    rate = (1 + V(deviation)) / (period * divide);

    // The divided phase is an integer at the dco edge that ends a count, and
    // the retiming edge follows cycles dco periods later. While the divider
    // is in reset the retiming edge is held at lead ahead of the reference,
    // so the error at release is set by the deck and not by the release time.
    // Keep settle above half the largest time step, because trap rings on a
    // faster decay.
    reset = min(max(V(mmd_rst) / vhigh, 0), 1);
    reference = ($abstime - tref) * fref;
    retime = V(phase) - cycles / divide;
    target = reference + lead * fref;
    target = target + floor(retime - target + 0.5);
    V(phase) <+ idt((1 - reset) * rate + reset * (fref - (retime - target) / settle), 0);

    // divided phase since the release, relaxed to zero in reset
    V(since) <+ idt((1 - reset) * rate - reset * V(since) / settle, 0);

    // The detector flips at detector_offset, so the feedback seen by the
    // behavioural detector leads the retiming edge by that much. Its output
    // is stopped high in reset and for half a period after, so the first
    // rising edge comes one period after the release.
    seen = retime + detector_offset * rate;
    cycle = seen - floor(seen);
    V(fb) <+ (reset > 0.5 || V(since) < 0.5 || cycle < duty) ? vhigh : 0;

    // counting tap, floor(divide / 4) rising edges a divided period
    count = floor((V(phase) - floor(V(phase))) * divide);
    quarters = floor(divide / 4);
    V(quarter) <+ (reset < 0.5 && count < 4 * quarters && count - 4 * floor(count / 4) < 2) ? vhigh : 0;

    V(error) <+ retime - reference;
  end
endmodule
