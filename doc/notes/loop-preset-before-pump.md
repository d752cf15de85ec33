# Loop: vctl preset read before the pump acts

The vctl preset was first found by reading the oscillator of the whole deck
with the reference held low, in the few cycles before the first divider edge
turns DN on. Four such runs gave errors of -50% to +17% and did not converge,
because the ring was still starting (about 15 ns from pd at band 13) when the
divider's first edge arrived.

The preset is now read from two runs in which the bias block's preset driver
holds vctl (0.85 V and the 0.5 or 1.2 V level nearer the ring bench's
answer), over the last 40 ns of 80 ns. The ratio of the whole deck to the ring
bench at those two points corrects the ring bench's curve for the real loads
(0.7% slower at tt), and the preset is read off the corrected curve.
