# Loop: detector operating point with DN asserted

With the reference held low before its first edge, the operating point of
both detectors came out with the DN flip-flop set. DN was then on from t = 0,
and vctl fell from 0.853 to 0.60 V in the 15 ns before the first divider edge.

A flip-flop's output state at the operating point is not defined by the
circuit, and this one settled with Q high. The loop bench now holds each
detector's reset node (rstb) low for the operating point only, so both
flip-flops start cleared and the first pump pulse is the DN pulse of the first
divider edge, 1 ns before the reference edge.
