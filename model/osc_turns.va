// ============================================================================
// osc_turns.va : model oscillator in turns, and a pulse pacer
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// The phase is carried in turns by a single integrator, which trap integrates
// without error for any step while the frequency changes linearly. The
// two-integrator circle of osc.va runs (w h)^2 / 12 slow at a step h, so a
// long step there turns into a frequency error that follows the step pattern.
// i and q are read from the phase, and out rises where the phase passes a
// whole turn. With turns = -0.25 at t = 0, out rises a quarter period in.
module osc_turns(vctl, out, outb, i, q, turns, VDD, VSS);
  inout vctl, out, outb, i, q, turns, VDD, VSS;
  electrical vctl, out, outb, i, q, turns, VDD, VSS;

  // frequency law
  parameter real f0    = 1.2e9   from (0:inf);
  parameter real v0    = 0.85;
  parameter real k1    = 360e6;
  parameter real k2    = 0;
  parameter real fmin  = 10e6    from (0:inf);

  // limiter, loads and edge placement
  parameter real slope = 6       from (0:inf);
  parameter real rout  = 200     from (0:inf);
  parameter real cvctl = 0.3e-12 from [0:inf);
  parameter real lead  = 1e-4    from (0:0.01);

  real dv, f, angle, swing, ahead;

  analog begin
    // frequency law
    dv = V(vctl, VSS) - v0;
    f  = max(f0 + k1 * dv + k2 * dv * dv, fmin);

    // phase, its node equation scaled by 1/f0
    I(turns, VSS) <+ (ddt(V(turns, VSS)) - f) / f0;
    angle = `M_TWO_PI * V(turns, VSS);
    I(i, VSS) <+ V(i, VSS) - sin(angle);
    I(q, VSS) <+ V(q, VSS) + cos(angle);

    // limiter outputs, at half the supply exactly where i = 0
    swing = V(VDD, VSS) / 2;
    I(out, VSS)  <+ (V(out, VSS)  - swing * (1 + tanh(slope * V(i, VSS)))) / rout;
    I(outb, VSS) <+ (V(outb, VSS) - swing * (1 - tanh(slope * V(i, VSS)))) / rout;

    // ring gate load on vctl
    I(vctl, VSS) <+ cvctl * ddt(V(vctl, VSS));

    // A time point is placed within lead turns after each rising edge, so
    // that a bridge on out sees the edge there whatever the largest step.
    ahead = floor(V(turns, VSS)) + 1 + lead - V(turns, VSS);
    $bound_step(ahead / f);
  end
endmodule

// Short steps while the two inputs differ by more than level, as they do in
// the lone part of a detector pulse, whose charge a long step would misread.
module pulse_pace(up, dn, VSS);
  inout up, dn, VSS;
  electrical up, dn, VSS;

  parameter real step  = 5e-12 from (0:inf);
  parameter real level = 0.01  from (0:inf);

  analog begin
    I(up, VSS) <+ 0;
    I(dn, VSS) <+ 0;
    if (abs(V(up, dn)) > level)
      $bound_step(step);
  end
endmodule
