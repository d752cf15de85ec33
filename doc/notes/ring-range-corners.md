# Band range: process spread of the current-fed ring

The first current-fed ring with a 5 um fixed node capacitor covered 0.35 to
0.98 GHz at tt, too slow at the top, and its band 0 ran 0.494 GHz at ff and
-40 C but 0.261 GHz at ss and 125 C (scratch transients at vctl 0.85 V, 40 fF
load). The same band at the two process corners differs by almost a factor
of two, because the reference current is Vgs over a poly resistor and the
band capacitors are MIM: at ss both the resistor and the capacitor corner
are high, at ff both are low, so the ring's RC product moves by about 30%
each way on top of the devices.

A 5-bit bank of 32 bands must therefore span about 3.7 to 1 at one corner,
while its top step stays small enough for 70% overlap and for band search to
place lock within 0.1 V of 0.85 V. The fixed node capacitor is now 3.4 um
square and the unit capacitor 1.95 um square (about 8.7% of the top band's
node load), and vctl gets a larger share of the current (Kvco/f near
0.4/V). The ring bench with the real next stages gives the figures at each
corner. The steps are binary, so they are largest in the top bands, which
are only used at ss.
