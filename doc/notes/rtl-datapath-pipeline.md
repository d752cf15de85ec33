# The fractional datapath pipelined for a 4.8 ns divider clock

The whole div_clk domain is timed at the ring's top frequency at ff over the smallest
modulus that the logic gives (about 2.29 GHz over 11, 4.8 ns), with the 5% late derate, on
the slow library (sky130_fd_sc_hd__ss_100C_1v60). The unpipelined datapath needed 15.9 ns
there, from the MASH accumulators through both stage sums, the phase accumulator and the
modulus encoder to mod.

## Pipeline

The MASH is the one of the earlier pipeline (note "The div_clk domain cannot run at 273 MHz
at the slow corner", attempt 4): each 21-bit accumulator in four 5-bit parts and a top bit,
each part a cycle behind the one below on a registered carry, and y registered. The fine
step is registered ahead of the phase accumulator. The accumulator's carry, or y in
classical mode, is registered in carry_mod beside n_mod, so mod's only logic is the 5-bit
add and clamp of the modulus encoder. The choice among moduli encoded a cycle ahead, which
the earlier pipeline used, is gone. N, the top four bits of F and the cancel mode are
delayed with the pipeline, and the residue is registered in residue_mod with mod, with the
DWA's enable beside it. mod[3] leaves the mod flops through q[3] OR NOT q[4], so no code
that the flops can hold gives a modulus under 8.

LATENCY is 10 divider edges, a localparam of ullfracn_datapath (MASH parts + 3 + 2). mod and
the residue are those of the unpipelined datapath for the same inputs 10 edges later. For
the first 10 edges after reset mod is 16 and the residue 0, because the N line resets to
16 and every stage behind the MASH resets to zero. datapath_ref.py carries the same
LATENCY, the datapath testbench prints the RTL's value and the test compares it, the
Icarus build refuses a compiled datapath whose LATENCY differs, and the model's verilated
wrapper does not elaborate with another value. In a scratch Icarus bench that stepped the
word through 23.99, 12.01, 17.3 in classical mode and 20.5 over 3000 edges, mod, the
residue and sel equalled those of the unpipelined datapath of commit 184fd06 10 edges
earlier at every edge, with MOD_LATENCY 0 and 1, so each word takes effect as a whole.

## Timing

ullfracn_datapath was synthesised alone in Yosys 0.69 (read_slang with the flow's options,
its MASH, phase accumulator and modulus encoder kept as modules, the flow's prefix adder
map in place of the kit's adder map, dfflibmap, and abc with the flow's speed script at
4800 ps, without the majority cells) on the slow library, and timed in OpenSTA 3.1.0 at
4.8 ns with `set_timing_derate -late 1.05`, ideal clocks and no wires (scratch run). The
worst paths are listed below.

| Path | Arrival | Slack |
|---|---|---|
| u_phase residue through the phase sum and the mode's selection to carry_mod[1] | 2.86 ns | 1.64 ns |
| carry_mod and n_mod through the encoder to mod_q[3] | 2.47 ns | 2.03 ns |
| MASH part to u_mash carry2[2] | 2.31 ns | 2.21 ns |
| residue_mod to u_dwa sel, falling ref_clk, 10 ns bound | 3.13 ns | 6.48 ns |
| mod_q through the gate to mod[3], 0.96 ns output delay | 1.16 ns | 2.68 ns |

The same script gave -11.42 ns on the unpipelined datapath of commit 184fd06, into mod_q[3]
at 15.9 ns. The pipelined datapath has 5,931 um2 of cells before sizing against 3,047 um2.
The whole logic has not been through the flow with it.

## Pre-run

The earlier pipeline was taken back because the model and the loop bench started its fill
from reset with the loop at lock (note "The pipelined datapath spoiled the model's spur
reading from reset"). Both now run the datapath for its 10 fill edges first, with the
detectors held clear: the model's detector flops take a data input that rises halfway into
the last fill interval, and the loop bench drives clr_a and clr_b from one source that
falls there, in the settling run, the transistor run and the whole-deck run. The reference
then starts on the first edge that carries the word, later by the bench's own lead and by
the residue that weights that edge. datapath_ref.locked_start gives both benches the fill's
edge count, its length in oscillator periods and that residue, which is zero, since the
fill steps the phase accumulator by nothing. The model and the settling run return their
waveforms on times less the fill, so that their readings cover the same spans as before.

## Figures

The figures below come from `signoff sim signoff/ullfracn.toml model --corner tt --samples 0`
and `... loop --corner tt` or `--corner ff`, on the branch and on commit 184fd06 in a scratch
clone, on the schematic, on a host shared with other runs. "184fd06, reset" is that commit
with the model's reset alone mended (note "The model's verilated datapath never saw its
reset"), and "start +N" is that commit with the loop bench's DIVIDER_START raised by N, so
that its settling run starts N oscillator periods later, runs of the same design that show
how far the start alone moves the loop's figures.

| Figure | 184fd06 | 184fd06, reset | branch |
|---|---|---|---|
| frac_spur_dbc at tt (23.99) | -34.60 | -34.51 | -34.51 |
| spur_12p01_dbc at tt | -39.27 | -39.66 | -39.68 |
| spur_23p3125_dbc, spur_12p1875_dbc at tt | -57.56, -51.54 | -57.56, -51.54 | -57.56, -51.55 |
| relock_us at tt | 3.84 | 3.84 | 4.08 |
| step first, peak, peak time, settling at tt | 98.3 ps, -10.53 ps, 0.50 us, 0.54 us | 98.89 ps, -9.32 ps, 0.32 us, 0.16 us | 99.34 ps, -9.33 ps, 0.32 us, 0.16 us |
| frac_spur_dbc at ff (23.99) | -31.21 (CI run of fe2986c) | | -31.21 |

relock_us grows by 0.24 us because the new word reaches mod 10 divider edges (0.2 us)
after the step, as in the chip. The other model figures move with the mended reset alone.
The five mismatch samples at tt gave -27.73, -28.97, -32.50, -29.02 and -35.31 dBc (model
bench at tt with its samples), against -27.48, -28.76, -32.41, -29.34 and -35.18 dBc listed
for the CI run of commit 4483713.

The loop bench's figures are listed below. Model and loop responses are given as peak, peak
time and settling time within 10%.

| Run | model_error_pct | Model | Settling run | lock_ppm | power_mw | correction_mv |
|---|---|---|---|---|---|---|
| tt, 184fd06 | 17.65 | -91.95 ps, 0.40, 0.16 us | -93.68 ps, 0.34, 0.14 us | 14.57 | 4.624 | -3.559 |
| tt, 184fd06, start +1 | 17.65 | -92.07 ps, 0.40, 0.16 us | -91.67 ps, 0.34, 0.14 us | 27.45 | 4.624 | -3.559 |
| tt, 184fd06, start +4 | 25.00 | -92.03 ps, 0.40, 0.16 us | -91.26 ps, 0.32, 0.14 us | 4.19 | 4.624 | -3.559 |
| tt, branch | 25.00 | -91.35 ps, 0.40, 0.16 us | -100.1 ps, 0.32, 0.14 us | 10.97 | 4.623 | -3.925 |
| ff, 184fd06 | 177.78 | -175.6 ps, 0.50, 1.02 us | -146.0 ps, 0.18, 0.48 us | 30.23 | 5.532 | -3.649 |
| ff, 184fd06, start +1 | 121.74 | -175.3 ps, 0.50, 1.02 us | -140.2 ps, 0.30, 0.46 us | 48.85 | 5.532 | -3.649 |
| ff, branch | 117.39 | -172.2 ps, 0.48, 1.00 us | -137.5 ps, 0.32, 0.46 us | 36.05 | 5.531 | -3.893 |

At ff the model comparison, which ran away with the earlier pipeline, completes, and every
model run of the branch kept vctl off the rails.
model_error_pct at tt reads 25% on the branch against 17.65% in the CI run of fe2986c, so the
row model_agreement misses at tt. The settling run's trough is flat within a few ps over
several reference cycles (review finding R5-15), and a start one or four oscillator
periods later moved the same figure of the unpipelined design between 17.65% and 25% at tt
and between 121.74% and 177.78% at ff. The branch's figures lie inside that spread, and the
error traces of the branch and of 184fd06 at tt differ by at most 21 ps in any cycle with
identical sel words at the first 200 reference edges. The settling run's deeper peak (-100.1 ps)
is one cycle's reading on a trace whose cycles scatter by about 10 ps.

The transistor run's change of C1 over its ten cycles moved from -3.56 to -3.93 mV at tt,
because its ring has run 150 ns longer from the operating point before the first compared
edge. Power did not move.

## Cost

The fill adds 160 oscillator periods to each run that closes the loop. At ff the loop
bench took 782 CPU s against 668 s on commit 184fd06 (the transistor run 263 s of wall time
against 198 s), and at tt 694 CPU s against 651 s. The model bench's runs add 0.13 us (23.99) to
0.27 us (12.01) of simulated time each.

## Other benches

The behavioural loop bench (`behave`) started its detectors from reset, and with the fill
it read 452 ppm and a weighted error of 404 ps p-p, because the 10 intervals of 16 put the
loop 80 periods out of phase. It now gates its detectors until the fill has passed and
starts its reference 1 ns before the first edge that carries the word, and reads -19.0 ppm
and 90 ps (-12.4 ppm and 96 ps on commit 184fd06). The co-simulation smoke test (`cosim`)
reads its words from 260 ns on, after the fill.

`make agreement` passed the saved settle.raw to the model comparison, but that file holds
no v(vco), which the bench draws from the oscillator's events, so the comparison would stop
on a missing vector (seen in the file's vectors, not run). It now rebuilds the settling run
as the bench does, with the pre-run taken off its times. On the branch's loop run at ff it
gave the settling run's -137.5 ps, 0.32 us and 0.46 us again. Its model run, made outside
signoff, read -173.6 ps, 0.48 us and 0.92 us (model_error_pct 100.00%) against the bench's
-172.2 ps, 0.48 us and 1.00 us, a difference that was not traced.

Not run: the model and the loop bench at ss, the whole-deck run (`loop_whole`),
`spur_compare`, and the flow on the whole logic.
