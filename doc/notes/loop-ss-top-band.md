# Loop: 1.1995 GHz out of reach at ss with the real loads

The loop bench at ss (1.71 V, 125 C, resistors and capacitors high) stopped
before the loop run. The ring bench, with its estimated loads, put the target
in band 15 and gives that band 1.214 GHz at vctl 1.2 V. On the whole deck,
with the divider, the three retime flops and the buffer on the ring, band 15
ran 1.0465 GHz with vctl held at 0.788 V and 1.1726 GHz at 1.117 V, which
extrapolates to about 1.196 GHz at 1.2 V. The target of 1.1995 GHz lies
above it, so the bench refused to preset.

The cause is the ring's top range at ss, which the ring bench overstates
because its 25 fF and 10 fF output loads are lighter than the real ones. The
fix belongs to corner closure: a faster top band (a smaller fixed stage
capacitor or a stronger starving mirror at the top codes), and a ring bench
that loads the ring with the real divider, retime and buffer inputs. Until
then lock at ss is listed as pending with this reason.

Later, with the loop bench split into the settling and transistor runs, the
held preset runs at ss give band 15 1.0552 GHz at 0.799 V and 1.1825 GHz at
1.133 V, and the fitted tuning reaches 1.1995 GHz at 1.197 V, below the top
of its vctl grid, so the bench presets and runs. In the CI run of 2026-12-20 the
loop locked there to 50.3 ppm and the ten transistor cycles counted right
with a correction of the right sign, so the row for lock at every corner is
met. The cause above still stands: the lock point is 3 mV below the ring's
1.2 V limit and above the plan's lock range of 0.6 to 1.1 V, and the last
64 mV of the tuning are extrapolated. It is listed as ss_top_band until the
top band is made faster at ss.
