# Static offset at ff from the pump's own charge term

The offset row held at ff by 3.4 ps with the pfdcp bench's eight samples, but the
bench calibrated the pump code with the presets at their nominal levels of 0.5, 0.85
and 1.2 V and read each sample from single cycles of a secant search. On the chip the
band search and the gain counts run at the levels that the bias block drives. At ff
those are 0.523, 0.891 and 1.260 V, which pick band 17 and a lower pump code, and a
charge term is a larger time at a lower code.

## Fault made visible

The pfdcp bench now holds each preset on the loop filter in a transient of
ullfracn_core, with the sample's own bias block, and runs the band search and the
calibration's ring decks at the settled levels. A DC sweep of the same circuit was
tried first and read preset 2 up to 18 mV away from the transient at the solver's
tolerances (0.9227 against 0.9046 V in sample 6 at ff). With reltol tightened to
1e-6 the DC readings agreed with the transient within 2 mV, at 700 CPU s.

The offset is read on two phases 80 ps apart, three cycles each with the last cycle
read, and the pair is placed on the zero again until the zero moves by less than
0.5 ps. At low pump codes the charge of a cycle scatters by about 0.05 fC from run to
run, so from the third placement a move of under 2 ps is taken as settled at the mean
of the two zeros. Sample 4 at ss devices, 1.71 V and -40 C stopped the first version
of the bench, whose zero moved between -51.8 and -53.4 ps for six placements.

Signoff sim runs of the bench before the 2 ps stop rule gave the figures below
(eight samples each, the tree of commit 9cd4474 otherwise).

| Corner | Nominal | Worst sample | Pump codes |
|---|---|---|---|
| ff | +37.72 ps, band 17, code 4 | +86.24 ps (sample 6, code 4) | 4 to 9 |
| ss, 1.71 V, -40 C | -42.57 ps, band 31, code 6 | -57.55 ps (sample 1) of the seven read; sample 4 stopped this run | 3 to 11 |

With the 2 ps rule the CI run of 2026-12-24 on commit 27d902c read the same figures at
ff and all eight samples at ss and -40 C (worst -57.55 ps, sample 4 -52.66 ps at code
2). The offset row fails at ff and stays on pending.

## Cause

The pump's own UP/DN charge term sets the nominal offset, and it changes sign
between the two ends. With nominal devices, the extracted pump and the retime pair,
divider A lags by +40.8 ps at ff (code 3) and leads by -43.6 ps at ss, 1.71 V and
-40 C (code 7). With PWL divider inputs the figures are +45.0 and -34.0 ps, so the
front end adds only -4 to -13 ps. The UP and DN cell currents match within 0.4%.

Sense sources at the out and dump ends of every bus gate show two parts.

1. The bus gates make before break at the start of a pulse and break before make at
   its end, because the out NMOS follows the pin and the dump NMOS its complement.
   The bus floats for an inverter delay, and a switch hands over only when its gate
   passes the bus voltage plus Vt. The UP bus sits above out and the DN bus below it
   by the gate drop (0.90 and 0.81 V at ff, 1.18 and 0.70 V at ss and -40 C), so the
   window lost differs. The effective window less the pin width is -64 ps UP and
   -46 ps DN at ff, and -41 ps UP and -87 ps DN at ss and -40 C.
2. Every bus gate pumps a net charge between out and dump each cycle, even on an
   idle bus. Path B's idle buses put -1.64 fC a cycle into out at ff, worth -23 ps at
   72 uA.

At ff the window difference (18 ps) and the B term (23 ps) add to the 41 ps read.

## Attempts

Each variant was read with the retime pair and nominal devices on the extracted
layout unless marked (offset in ps).

| Variant | ff, code 3 | ss, -40 C, code 7 | tt, code 8 | ss, code 12 |
|---|---|---|---|---|
| present pump | +40.8 | -43.6 | -8.9 | -1.4 |
| out NMOS driven from upd, dump NMOS 5.5 um | -142 | +51 | -70 | -47 |
| delay-matched complement from a pass gate (schematic) | -108 | +44 | | |
| lvt NMOS switches (schematic) | +60 | -41 | | |
| NOR latch driving each bus's gates | +39 | +130 | +50 | +79 |
| NAND latch, dump NMOS 5.5 um | -22 | -35 | -36 | -49 |
| NAND latch, dump NMOS 7.5 um | +9.6 | +13.0 | +4.0 | -13.4 |
| trim with no current at code 16 (schematic trim) | +37.8 (code 4) | -49.3 (code 6) | -9.4 | |

The NAND latch makes both gate pairs switch make before break at both ends of a
pulse, and the wider dump NMOS cancels the out NMOS's charge pumping, so the
nominal term is small and flat. Its drawn version passed the pump's own sign-off.
With mismatch (seeds 1 to 8, fixed codes 3 at ff and 7 at ss and -40 C) it read up
to 90.8 ps at ff and 141.0 ps at ss and -40 C, against 51.4 and 83.1 ps for the
present pump on the same draws, and one sample stopped the reading. The variant
cancels two large pumping terms against each other, so the switches' threshold
mismatch shows at full size. None was kept.

## Sources of the sample spread

The spread of the samples was split with scratch readings at ff, 1.89 V, -40 C, code 4
and at ss, 1.71 V, -40 C, code 6, over kit mismatch seeds 1 to 8 (not the bench's
samples). A group of devices was held at nominal by copies of the kit's FET models
with the mismatch term scaled to zero, so that every other device kept its draw. The
present pump read +37.9 and -42.6 ps nominally, and -19.7 to +47.6 ps and -82.3 to
-11.6 ps over the seeds.

The table below gives the largest move from nominal that each source made in a seed.

| Source | ff, code 4 | ss, -40 C, code 6 |
|---|---|---|
| replica against the 16 cells, UP less DN up to 4.3 uA over the reset overlap | -17.9 ps | -34.8 ps |
| trim at code 16, 16 steps sourced against 16 sunk (-55 to +49 nA) | +15.2 ps | +15.1 ps |
| cell sources | +6.9 ps | +14.4 ps |
| dump follower's offset, paid by every bus at the start of its pulse | +27.7 ps (seed 1) | -14.3 ps (seed 2) |
| devices outside the pump, mostly the detectors | -14.2 ps | -37.6 ps |
| retime pair | +4.3 ps | +7.9 ps |
| bus gates, pulse inverters and select switches | +1.4 ps | +1.5 ps |

The static sources add within 2.2 ps. The reset overlap is about 335 ps at ff and 570
to 610 ps at ss and -40 C, so a current error costs nearly twice the time there. At ff
the pump's dynamic part follows the follower's offset at about -3.5 ps/mV, and at ss
and -40 C it does not follow it, for a reason not found.

A seventh attempt removed the trim's current at code 16, with a sign and magnitude
trim (UP steps below 16, an NMOS mirror of DN steps above it), read as a schematic
change to the extracted pump's trim. It moved every seed by minus the present trim's
leak, within 1.1 ps. The standard deviation over the seeds fell from 21.9 to 17.7 ps
at ff and from 23.3 to 14.3 ps at ss and -40 C, but the worst seed at ff stayed at
+47.0 ps, the nominal at ss and -40 C moved from -42.6 to -49.3 ps, and the DN steps
read 48.0 nA against 43.6 nA for the UP steps. It was not kept or drawn.

## Left as it is

The pump is not changed, and the offset row stays on pending at ff. The nominal term
swings by about 80 ps between ff and ss at -40 C, and the samples spread by about
+-45 ps about it, so both must shrink. The replica (four units against 16 cells) and
the dump follower's offset are the largest single-device sources of the spread, and a
wider replica and a lower-offset follower are the next candidates. The mismatch of a
variant must be read at the codes that the chip picks before it is drawn.
