# Extracted pump: a stronger pulse drive alone left lone UP pulses 10% high

The first trials toward the extracted pump's lone-pulse charge only made the pulse
edges faster. Each was an edit of the extracted netlist of the pump as drawn before the
mend (Magic, `signoff extract signoff/pump.toml cp`), run through
pfdcp.curve_figures and pfdcp.static_run from a scratch script with the tt header of a
`signoff sim signoff/ullfracn.toml pfdcp --corner tt` run, nominal devices, pump code
16, out held at 0.85 V (2026-12-21). The factor is the charge per ps of lone-pulse width
over the static current of the 16 cells, as the model bench takes it.

| Trial (extracted netlist) | UP 0 ns | UP 0.21 ns | UP 0.42 ns | DN 0 ns | DN 0.21 ns | DN 0.42 ns |
|---|---|---|---|---|---|---|
| detector output stage of standard-vt devices, PMOS 4 um, NMOS 2 um | 1.165 | 1.086 | 1.037 | 1.014 | 1.010 | 1.015 |
| as above, pump pulse inverters 4 and 2 um | 1.120 | 1.081 | 1.027 | 1.004 | 1.006 | 0.976 |
| as above, coupling within each pulse pair moved to ground | 1.109 | 1.092 | 1.035 | 0.999 | 1.003 | 0.960 |
| detector stage 6 and 3 um after an inv_2, pump inverters 6 and 3 um | 1.105 | 1.064 | 1.018 | 0.991 | 0.975 | 0.977 |
| third row without the cell nodes' wiring | 1.034 | 1.042 | 1.003 | 0.959 | 0.991 | 0.941 |
| third row without the buses' wiring | 1.103 | 1.065 | 1.022 | 1.021 | 1.013 | 0.958 |
| third row with the cell nodes' wiring halved | 1.079 | 1.068 | 1.018 | 0.975 | 0.991 | 0.951 |

The schematic gives 1.078, 1.018 and 1.002 (UP) and 0.988, 0.961 and 0.979 (DN). With
edges of about 110 ps at up_a and 65 ps at upb_a, the DN curve was back but the UP curve
stayed near 1.10 over the first 0.2 ns. The waveforms showed why. The UP bus idles near
1.04 V, where its PMOS carry the current. Its dump PMOS took its gate from up_a and
turned off as up_a rose, and its out PMOS took upb_a and turned on only one inverter
delay later. In between, the bus held only NMOS at a gate drive of about 0.76 V, so it
floated up to 1.12 V, and the charge stored on the bus and the 16 cell nodes reached
out over the next 0.5 ns. The DN bus sits near 0.76 V, where its NMOS carry the
current, and their out gate is turned on by dn_a before dnb_a turns the dump gate off,
so the DN bus never floated. Removing the cell nodes' wiring hid the effect, because
that wiring holds most of the stored charge.

The mend gives every bus a second inverter that turns its dump PMOS off after its out
PMOS is on (note "Extracted pump: lone pulses carry up to 37% more charge per ps").
