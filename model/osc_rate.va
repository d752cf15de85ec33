// ============================================================================
// osc_rate.va : model oscillator in turns at a frequency from a node
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// The phase in turns as in osc_turns.va, but the frequency is read from the
// rate node (1 V a GHz), so that a deck can switch between the band fits
// while it runs. The ring's gate load on vctl is left to the deck.
module osc_rate(rate, out, outb, i, q, turns, VDD, VSS);
  inout rate, out, outb, i, q, turns, VDD, VSS;
  electrical rate, out, outb, i, q, turns, VDD, VSS;

  parameter real fscale = 1e9     from (0:inf);
  parameter real fmin   = 10e6    from (0:inf);
  parameter real slope  = 6       from (0:inf);
  parameter real rout   = 200     from (0:inf);
  parameter real lead   = 1e-4    from (0:0.01);

  real f, angle, swing, ahead;

  analog begin
    // phase, its node equation scaled by 1/fscale
    f = max(1e9 * V(rate, VSS), fmin);
    I(rate, VSS) <+ 0;
    I(turns, VSS) <+ (ddt(V(turns, VSS)) - f) / fscale;
    angle = `M_TWO_PI * V(turns, VSS);
    I(i, VSS) <+ V(i, VSS) - sin(angle);
    I(q, VSS) <+ V(q, VSS) + cos(angle);

    // limiter outputs
    swing = V(VDD, VSS) / 2;
    I(out, VSS)  <+ (V(out, VSS)  - swing * (1 + tanh(slope * V(i, VSS)))) / rout;
    I(outb, VSS) <+ (V(outb, VSS) - swing * (1 - tanh(slope * V(i, VSS)))) / rout;

    // a time point just after each rising edge
    ahead = floor(V(turns, VSS)) + 1 + lead - V(turns, VSS);
    $bound_step(ahead / f);
  end
endmodule
