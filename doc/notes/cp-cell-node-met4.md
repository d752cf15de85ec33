# Extracted pump: the cell nodes' wiring is not cut by another metal

Each cell node (cu0 to cu15, cd0 to cd15) carried 5.4 to 5.7 fF of wiring in the
extracted pump, against about 2 fF of junction on the schematic, and the trials of the
note "Extracted pump: a stronger pulse drive alone left lone UP pulses 10% high" showed that this wiring holds most of the charge that
lone UP pulses carried in excess. Three drawings of the cell-node verticals were tried
in a scratch copy of the layout script and extracted with `signoff extract
signoff/pump.toml cp` (2026-12-21). The figures are the mean wiring of a UP cell node.

| Drawing | cu wiring (fF) |
|---|---|
| as drawn, met3 verticals 0.4 um wide | 5.36 |
| without the verticals' run past the B buses | 4.55 |
| verticals on met4 | 5.04 |
| verticals 0.3 um wide | 5.26 |

About 1.4 fF goes to the n-well under the bus rows and channels, and most of the rest to
the select verticals of the own and the next column. The run past the B buses keeps the
A and B buses' crossings equal, so it stays, and the other two drawings saved too
little to keep. The drawing was left as it was, and the mend was made in the pulse
drive instead.
