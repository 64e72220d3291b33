`include "disciplines.vams"

module oscillator(d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, r0, r1, r2, r3, r4, mmd_rst, fb, error);
  input d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, r0, r1, r2, r3, r4, mmd_rst;
  output fb, error;
  electrical d0, d1, d2, d3, d4, d5, d6, d7, d8, d9, d10, r0, r1, r2, r3, r4, mmd_rst, fb, error;
  electrical phase;

  // frequency against code
  parameter real f0 = 2.574e9 from (0:inf);
  parameter real band_step = 0.01944;
  parameter real fine_lsb = 1.552e6;
  parameter real curvature = 0.0;

  // divider, retime and reference
  parameter integer ratio = 0 from [0:31];
  parameter real fref = 250e6 from (0:inf);
  parameter real tref = 0.0;
  parameter real delay = 0.0;
  parameter real duty = 0.5 from (0:1);
  parameter real hold = 1e-6 from [-0.5:0.5];
  parameter real settle = 50e-12 from (0:inf);
  parameter real vhigh = 0.7 from (0:inf);

  real band, fine, divide, f_dco, rate, reset, target, edge_phase, cycle;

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

    // period falls linearly with the switched capacitance, so steps in Hz grow as f squared
    f_dco = f0 / (1 - band_step * band - fine_lsb / f0 * fine * (1 + curvature * fine / 126));
    rate = f_dco / divide;

    // The divided phase relaxes to an integer plus hold while the divider is
    // in reset, so the first edge after release comes one period later. Keep
    // settle above half the largest time step, because trap rings on a faster
    // decay and a ringing phase would clock false edges.
    reset = min(max(V(mmd_rst) / vhigh, 0), 1);
    target = floor(V(phase) + 0.5) + hold;
    V(phase) <+ idt((1 - reset) * rate - reset * (V(phase) - target) / settle, 0);

    // retimed divider output, high for duty of a period after each edge
    edge_phase = V(phase) - delay * rate;
    cycle = edge_phase - floor(edge_phase);
    V(fb) <+ (cycle < duty) ? vhigh : 0;

    V(error) <+ V(phase) - ($abstime - tref) * fref;
  end
endmodule
