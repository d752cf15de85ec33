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
