# A and B buses of the first drawing differed

The first drawing that passed DRC and LVS had buses whose wiring capacitance differed
between path A and path B. The table below gives the sum of the capacitors on each bus
in the netlist of `signoff extract signoff/pump.toml cp` (extracted layout), for that
drawing and for the present one.

| Bus | First drawing (fF) | Present drawing (fF) |
|---|---|---|
| bus_ua | 30.59 | 31.637 |
| bus_ub | 30.91 | 31.626 |
| bus_da | 30.78 | 30.963 |
| bus_db | 30.68 | 30.909 |

The four met3 verticals that join each bus's tracks in the UP and DN channels ended at
their own tracks, so their lengths differed by up to 6.5 um, over the n-well for one bus
and over the substrate for its mirror. They stood in the order ua, ub, da, db, so that
bus_ub had a DN bus beside it and bus_ua had none. The cell node verticals also crossed
the bus track on their own side of the channel but not the far one.

Every bus vertical now spans both channels, in the order da, ua, ub, db at a pitch of
1.4 um, and the short bus tracks run on to the last vertical. Each cell node vertical
runs 1.7 um past the far side of its channel, and each select track runs as far as its
complement's. The UP buses now agree within 0.010 fF and the DN buses within 0.054 fF (signoff run
signoff/pump.toml of 2026-12-21).
