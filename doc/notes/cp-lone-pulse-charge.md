# Split pump: lone DN pulses carry 4% less charge per ps than lone UP pulses

In cancel mode the lone pulse of path A is always DN and that of path B always UP, so the cancellation holds only where both deliver the same charge per ps of width. The charge session of the pfdcp bench at tt with nominal devices and pump code 16 (pfdcp.ChargeBench, schematic, /tmp/spur/d_tt, 2026-12-21) gave the curves listed below.

| Curve | Slope | Largest deviation from a line |
|---|---|---|
| UP alone first, phase 0 to one period | 96.36 uA | 1.02% of the span |
| DN alone first, phase minus one period to 0 | 92.41 uA | 0.26% of the span |
| static cell currents, UP and DN | 95.25 and 95.38 uA | |

The static currents match within 0.13%, but a lone DN pulse delivers 3.1% less than its static current and a lone UP pulse 1.2% more. In the five mismatch samples of the model bench (run1 of the note on the fractional spur over -35 dBc) the curves differ by 1.7 to 13.0%, about 4.4% more than the static currents do, so the same deficit is present in every sample. The split pump run at the cancelling phase of each residue (cells 0 to r-1 on path B, divider A leading by r/16 of a period, transistor run, /tmp/spur/d_tt/dac_up.txt) moved its net charge by 15.8 ps of phase over the 16 residues, which is -30.5 dBc once the loop follows it at 0.5 MHz.

Four times the dump capacitor (24 pF, scratch netlist) raised the DN slope to about 94.0 uA but left the split pump's residue at the same -30.5 dBc (/tmp/spur/d_tt_dump), so the dump node is not the cause. The cause inside the pump is not yet found.

With mismatch the replica adds a static difference of up to 8.1% between the mean UP current of path B and the mean DN current of path A (samples 1 to 5: -2.77, +6.32, +1.40, +8.13 and +2.77%), against the plan's 2%, because one replica UP device and one replica DN device set the DN current of all 16 cells.
