# Static offset at slow devices, 1.71 V and -40 C

The offset row held at tt, ss and ff, but the offset bench drove divider A and B
from PWL sources through a kit inv_2 and inv_4, as it drives the reference, and
ran at pump code 16. In the chip the retime pair drives both divider inputs, and
the pump runs at the code that the gain calibration picks. The crossings run of
the pfd bench at slow and cold read 70.9 ps with nominal devices, and mismatch
was never run there.

## Fault made visible

The pfdcp bench now clocks the retime pair (ullfracn_edge) with a 1.2 GHz clock
through a kit inv_2 and inv_4, loaded as the oscillator node is, and feeds it the
divider's first-cell pulse through a kit inv_1. The offset is read at the
detector inputs, div_a less ref, and the pump code is the calibration's for N.F
24.0 at the corner and sample. The project row offset_slow_cold runs the offset
row at ss devices, 1.71 V and -40 C with eight samples.

On commit 0cb5ad2 (signoff sim of pfdcp, ss at -40 C, eight samples):

| Devices | Offset before trim | Pump code |
|---|---|---|
| nominal | -74.99 ps | 7 |
| mismatch, signed range of eight | -89.24 to -4.94 ps | 3 to 9 |

Three of the eight samples were over 80 ps.

## Cause

With nominal devices at that crossing the UP pulse reached the pump pins 445.7
ps after ref, and the DN pulse 476.7 ps after div_a: 31 ps later. The two
detectors are the same, but div_a rose in 124 ps from 20 to 80% and the
reference in 49 ps. The retime flop's output inverter (1.26/0.64 um) drives the
detector's clock pin, a retime input and the dummy, and the detector's flop takes
longer from a slow clock edge. The pump added the rest: at zero charge divider A
led by 72 ps, so DN's charge lagged UP's by about 41 ps equivalent.

## Fix

The retime flop's output inverter is three times as wide (3.78/1.92 um), and the
latch that drives it twice (xp4 1.68 um, xn4 and xn5 0.84 um). div_a now rises in
53 ps, and the DN pulse trails the UP pulse by 0.7 ps. The y race leaves a glitch
of at most 0.098 V on div_a (ss at -40 C; 0.060 V at ff), against 0.067 V before.
On the oscillator's first edge after the operating point, where the clock has
been low since time zero, the y race lifts div_a by 0.43 V at ff (the loop bench's
held deck in the CI run of commit 2bf27aa), still under half the supply. That
lift crossed 20% alone, and the loop bench's divider fit, which paired the 20% and
80% crossings by their order, read a 16.4 ns edge and stopped the loop bench at ff.
The fit now takes each 80% crossing back to the last 20% one before it.
The retime bench gives clock to output 102, 139 and 78 ps at tt, ss and ff,
against 127, 176 and 100 ps (signoff sim of retime before and after).

In the CI run of 2026-12-23 on commit ddbe79f (eight samples at each row's corner;
the sampled row at ss and -40 C runs no nominal devices, so that column's nominal
figure is from a signoff sim of the same commit):

| Corner | Nominal | Worst of eight |
|---|---|---|
| tt | -8.89 ps, code 8 | 39.07 ps |
| ss | -1.54 ps, code 12 | 41.62 ps |
| ff | +34.36 ps, code 5 | 76.64 ps |
| ss, -40 C | -42.99 ps, code 7 | 61.10 ps |

The same run gave the loop's rows as below, against the CI run of commit 16f4b12:
model_agreement 18.75, 12.50 and 304.35% (18.75, 41.18 and 308.7%), frac_spur
-27.97 dBc worst of five samples (-27.73), and frac_spur_corners -34.44, -42.52
and -31.20 dBc (-34.49, -42.75 and -31.22).

## Left as it is

The pump's own term is not mended. At zero charge divider A still leads by 43 ps
at ss and -40 C, and lags by 34 ps at ff (-40 C, 1.89 V), so ff holds the row by
3.4 ps in its worst sample. A mend of the bus gates would redraw the pump.
