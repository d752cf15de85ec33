# clk_out lost at the top of the range at ss

At ss (1.71 V, 125 °C), band 31 and vctl 0.90 V, the ring ran at 1.187 GHz but
clk_out had 8.3% duty with a peak of 1.14 V, and the spine's clkbuf_16 did not switch
(scratch deck of the tuning circuit with the ring's real next stages, 5 ps steps, read
after 12 ns). The ring bench, run on that ring with the new clk_out rows, read 6.03%
duty and 33.4% of VDD of swing at 1.2 GHz and 15 missed cycles at ss (signoff sim of
2026-12-23, commit 825716a). At tt and ff, and at 0.6 GHz everywhere, clk_out switched
with 30 to 38% duty, against the plan's 45 to 55%.

## Cause

The ring's nodes have 49 to 50% duty at the middle of their swing at every corner. The
output tap ran from VDD with an hvt PMOS, so it tripped well above the middle of the
0 to 1.2 V swing, and its slow edges into the out driver shortened the high time again:
t3 was high 59 to 63% of the period and out 30 to 38%. Each stage of the buffer's taper
then shortened the narrow pulse further, and at ss and 1.2 GHz the last stage no longer
reached the clkbuf_16's threshold. No bench drove the buffer from the ring: the buffer
bench used 50% pulses from kit inverters, and the ring bench read only the ring's out.

## Fix

The three taps now run from the ring's rail with the stages' own device types, so they
trip at the middle of the swing. A level-up stage (hvt PMOS, 1.2 µm NMOS) lifts t3 to
VDD, and an inverter and the out driver (twice the former width) follow. The NMOS of the
level-up stage sets the duty: 2 µm gave 48 to 52% with out in antiphase to n3, and
1.2 µm gives about the same with out in phase (scratch runs at the six lock points).

The first version of the fix had three stages after the tap, so out was in antiphase to
n3. With it the ring bench at tt failed at band 16 and vctl 0.5 V: the ring's edges
spread out over 15 ns and then ran 30% fast. The same point with every device
evaluated ran at its proper 0.72 GHz, and with out in phase the tuning session's device
bypass gives it again, so the chain is even. The cause inside ngspice's bypass was
not traced.

The ring's nodes carry the same gate load as before, but the taps' Miller charge now
comes from the rail, and the ring runs about 1.5% slower at a given band and vctl.
