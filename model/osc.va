// ============================================================================
// osc.va : quadrature oscillator model of the ring
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// The phase is carried by two integrators (i, q) on a circle of 1 V, since
// OpenVAF compiles idtmod and transition without their meaning. i and q are
// ports so that a deck can set the starting phase with .ic and read it back.
// With i = 0 and q = -1 at t = 0, out rises at t = 0.
module osc(vctl, out, outb, i, q, VDD, VSS);
  inout vctl, out, outb, i, q, VDD, VSS;
  electrical vctl, out, outb, i, q, VDD, VSS;

  // frequency law
  parameter real f0    = 1.2e9  from (0:inf);
  parameter real v0    = 0.85;
  parameter real k1    = 360e6;
  parameter real k2    = 0;
  parameter real fmin  = 10e6   from (0:inf);

  // amplitude loop, limiter and loads
  parameter real alpha = 0.05   from (0:1);
  parameter real slope = 6      from (0:inf);
  parameter real rout  = 200    from (0:inf);
  parameter real cvctl = 0.3e-12 from [0:inf);

  real dv, f, w, tau, radius, grow, swing;

  analog begin
    // frequency law
    dv = V(vctl, VSS) - v0;
    f  = max(f0 + k1 * dv + k2 * dv * dv, fmin);
    w  = `M_TWO_PI * f;

    // integrators
    // Each node equation is scaled by 1/(2 pi f0) to keep its current near 1 A.
    tau    = 1 / (`M_TWO_PI * f0);
    radius = V(i, VSS) * V(i, VSS) + V(q, VSS) * V(q, VSS);
    grow   = alpha * (1 - radius);
    I(i, VSS) <+ tau * ddt(V(i, VSS)) - tau * w * (grow * V(i, VSS) - V(q, VSS));
    I(q, VSS) <+ tau * ddt(V(q, VSS)) - tau * w * (grow * V(q, VSS) + V(i, VSS));

    // limiter outputs
    swing = V(VDD, VSS) / 2;
    I(out, VSS)  <+ (V(out, VSS)  - swing * (1 + tanh(slope * V(i, VSS)))) / rout;
    I(outb, VSS) <+ (V(outb, VSS) - swing * (1 - tanh(slope * V(i, VSS)))) / rout;

    // ring gate load on vctl
    I(vctl, VSS) <+ cvctl * ddt(V(vctl, VSS));
  end
endmodule
