# Preset driver could not reach its 0.5 V level

With a regular 8 um NMOS sinking at vctl, the 01 preset settled at 0.534 V instead of
0.5 V in a tt transient of the bias block on the loop filter.

At the 0.5 V level the sense inputs sit at 0.25 V, so the tail of the lvt input pair is
near 0.75 V and the amplifier output cannot rise much above 0.7 V. The regular NMOS
needed about 0.9 V of gate to sink the 250 uA of the PMOS source plus the filter current.

The sink is now an lvt NMOS of 32 um, whose gate stays near 0.63 V. The 01 level then
settled at 0.499 V in the bias bench at tt.
