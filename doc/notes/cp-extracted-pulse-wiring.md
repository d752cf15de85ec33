# Extracted pump: pulse nets too long, offset and A/B skew moved

The first drawing that passed DRC and LVS placed the eight pulse inverters in the
follower row at the top of the block and the load row at the bottom, with the bus gates
they drive in the middle. Each pulse net (up_a, upb_a and so on) ran the height of the
block on a met2 spine, and the eight spines stood side by side. In the extracted netlist
(`signoff extract signoff/pump.toml cp`) each pulse net carried 36 to 42 fF of wiring,
and the spines coupled across paths: up_a to upb_b 12.7 fF, up_b to dnb_a 12.8 fF, dn_a
to dnb_b 12.9 fF. The UP pulses of both paths switch together, so up_a saw its
neighbour move the other way while up_b saw a quiet one.

With that drawing in the loop configuration, the pfdcp bench (signoff sim of
2026-12-21, nominal devices, extracted pump, /tmp/lead/pfdcp_tt) gave the figures in
the first column below, and its offset search did not settle at ss or ff, because the
net charge hardly moved over the first 120 ps of divider lag.

| Figure at tt | First drawing | Inverters moved | Inverters doubled | Schematic, no wire estimate |
|---|---|---|---|---|
| Static offset | 240.1 ps | 49.1 ps | 18.9 ps | 15.5 ps |
| A/B skew, DN and UP | -26.48, 51.49 ps | -6.04, -5.92 ps | 1.92, 0.35 ps | 0.75, -0.00 ps |
| Charge curve nonlinearity, UP and DN first | 12.8, 9.5% | 5.2, 5.0% | 2.95, 3.20% | 0.77, 0.20% |
| Reference spur | -63.36 dBc | -72.91 dBc | -69.51 dBc | -69.37 dBc |
| Least reset overlap | 419 ps | 382 ps | 398 ps | 349 ps |

The pulse inverters now stand in the bus gate rows, beside the gates they drive, so each
pulse net stays within the two bus channels (13.8 to 17.1 fF in all), and a grounded
met2 shield separates the spines of every two pulse pairs. That step
(/tmp/lead/pfdcp2_tt) gave the second column. Keeping the UP and DN pulse tracks of a
path apart in the channels, by the out or dump track, changed little (offset 52.1 ps,
skew -5.48 and -6.11 ps, /tmp/lead/pfdcp3_tt). The remaining skew came from path A's
pulse tracks running 1.8 um further to their spines than path B's, on inverters of
1 and 0.5 um that moved their edges by picoseconds for the 0.6 to 0.75 fF of extra track. Path B's pulse
tracks now run on to path A's spines, and the inverters are twice as wide (2 and 1 um,
in cells/cp.spice too), which gave the third column (/tmp/lead/pfdcp4_tt). The last
column is the schematic with the doubled inverters and without the removed wire
estimates (/tmp/lead/pfdcp4s_tt).
