# Pump noise carried by the replica

The model bench at tt (schematic, estimate) gave the pump 4.4 ps of the integrated jitter at N.F 23.99, against the plan's 1.0 ps for pump, filter resistors, reference and mismatch together. The filter resistors add 1.05 ps.

The noise run puts the pump's replica DN source xrdn (1 x 1 um) first, about ten times above any other device. The replica amplifier moves vbn until the replica's DN current equals its UP current, so the replica device's own noise is copied into the DN sources of all 16 cells. The pump's noise is scaled by the 3.1% of the reference cycle in which a cell drives the filter, and the noise is taken with UP and DN both on, which overstates it a little.

No fix is made here, because the pump is being drawn at the same time. Larger gate area in xrdn and xrup, or a low-pass on vbn outside the replica loop, would lower this term.
