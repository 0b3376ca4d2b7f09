// Reference clock with finite edges and optional sinusoidal phase modulation
`include "constants.vams"
`include "disciplines.vams"

module refclk(out, vdd, vss);
  output out;
  inout vdd, vss;
  electrical out, vdd, vss;

  parameter real fref = 250e6 from (0:inf);
  parameter real tfirst = 1e-9;
  parameter real trise = 20e-12 from (0:inf);
  parameter real pm_amp = 0.0;
  parameter real pm_freq = 1e6 from (0:inf);
  parameter real step_size = 0.0;
  parameter real step_at = 0.0;
  parameter real step_ramp = 1e-9 from (0:inf);
  parameter real step_past = 20e-15 from (0:inf);
  parameter real step_before = 2e-12 from (0:inf);
  parameter real step_max = 100e-12 from (0:inf);
  parameter integer guard_fall = 0 from [0:1];

  real half, phi, steep, dist, ramp;

  analog begin
    half = 0.5 * V(vdd, vss);

    // pm_amp is the peak time displacement of the edges
    // step_size delays every edge after step_at; the raised-cosine ramp must lie between two edges
    if ($abstime <= step_at)
      ramp = 0.0;
    else if ($abstime >= step_at + step_ramp)
      ramp = 1.0;
    else
      ramp = 0.5 * (1.0 - cos(`M_PI * ($abstime - step_at) / step_ramp));
    phi = fref * ($abstime - tfirst) + fref * pm_amp * sin(2.0 * `M_PI * pm_freq * $abstime)
        - fref * step_size * ramp;
    steep = 1.0986 / sin(`M_PI * min(trise * fref, 0.25));
    V(out, vss) <+ half * (1.0 + tanh(steep * sin(2.0 * `M_PI * phi)));

    dist = 1.0 - (phi - floor(phi));
    if (guard_fall == 1 && dist > 0.5)
      dist = dist - 0.5;
    // time points just before and just past every rising edge, and every falling one with guard_fall
    if (dist / fref > 1.5 * step_before)
      $bound_step(min(step_max, dist / fref - step_before));
    else
      $bound_step(dist / fref + step_past);
  end
endmodule
