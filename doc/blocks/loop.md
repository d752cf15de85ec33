# Loop bench

## 1. Design

The bench `loop` (python/ullfracn/loop.py) closes the loop at one corner at
N.F = 23.99 (1.1995 GHz) with cancellation, dither and DWA on, pump code 16,
trim code 16, both detector clears (clr_a, clr_b) driven from one source, the
fractional datapath co-simulated through model/datapath_cosim.spice, and a reference of
50 MHz from a 50 ohm source behind two kit inverters. The whole deck is the
analog top of cells/ullfracn_top.spice, with the retime pair of
cells/ullfracn_edge.spice and every block from cells/, and the clock spine load
of one sky130_fd_sc_hd__clkbuf_16 input and 300 fF. Every simulation of the
bench is written into its own run folder, and nothing is kept between runs.

Another word can be given with `--nf` or the NF environment variable
(`make loop NF=12.37`), from 12.0 to 24.0. The runs whose length depends on
the divider are sized from the target frequency, so that each holds the
same number of oscillator cycles at every word.

The co-simulated datapath runs with cancellation on from reset, and the
sequencer, the band search and the gain calibration are not part of the
bench. Each run that closes the loop first gives the datapath the 10 divider
edges of its pipeline's fill (LATENCY) with both detectors held clear, as the
chip does long before release. The clears fall halfway into the last interval
of the fill, and the reference starts 1 ns after the first divider edge that
carries the word, later by the residue that weights that edge (zero after the
fill). The settling run's waveforms are returned on times less the fill, so
that its first compared edge falls where the first divider edge fell before
the pipeline, and the model comparison and lock_ppm read the same span as
before.

The whole deck takes about 80 CPU minutes a corner for the 2.5 us that the
specification asks (doc/notes/loop-cpu-time.md), so the bench makes the two
runs that the specification allows in its place: a settling run with
behavioural oscillator and divider fitted at the corner, and ten reference
cycles on transistors started in lock. Each figure below names its run. The
2.5 us whole-deck run is the bench `loop_whole` (`make loop-whole`), not in CI.

The settling run keeps cells/ullfracn_core.spice, the two detectors, the
split pump, its bias and the filter, on transistors. Around it:

- the oscillator is an XSPICE d_osc whose control-to-frequency table is the
  whole deck's tuning in the chosen band at that corner (step 3 below), with a
  90 fF load on vctl for the ring's control gate;
- the divider and retime pair are model/divider_model.sv, verilated, with the
  whole deck's delay from an oscillator edge to div_a and div_a's edge time
  (step 4), fed by the datapath's mod pins through kit inverters as in the
  whole deck.

## 2. Sequence

| Step | What is run | What it gives |
|---|---|---|
| 1 | ring bench decks of the ring, its reference and its real next stages: five coarse bands at 0.85 V, the bands near the target, then the chosen band at 0.5 to 1.2 V | band (nearer of two neighbours, as the band search does) and the ring's curve |
| 2 | the datapath is compiled with the frequency word | datapath.vvp in the run folder |
| 3 | the whole deck for 80 ns with vctl held by the bias block's preset at 0.85 V and at the 0.5 or 1.2 V level | two points of the real oscillator, which scale the ring's curve into the whole deck's tuning, and the preset |
| 4 | the whole deck with the reference held low, for 10 ns of reset and 2 N.F + 20 oscillator cycles | first divider edge; delay from an oscillator edge to div_a and its edge time |
| 5 | settling run: 10 ns of reset and the datapath's fill with the reference held low and the detectors clear, to find the divider's edges, then 2.5 us after the fill with the reference 1 ns after the first locked divider edge | lock_ppm, sel margin, the settled vctl and C1 voltage |
| 6 | transistor run: the whole deck from the settled vctl and filter state through the fill with the detectors clear, paused in the fill's last interval to release them and at the first locked divider edge, then ten reference cycles from 1 ns after that edge | divider counts, correction, power, sel margin |

Each run starts from the operating point with every bias settled. For the
operating point only, both detectors are held in reset, so that no pump pulse
stands at t = 0. In the whole deck, clamps that act at t = 0 only hold the
ring unbalanced with its rail at 1.3 V, so that the ring starts at once
without a large step on its rail.

## 3. Figures

A run with no sel edge, with a sel edge closer than 3 ns to a detector pulse,
with a divider interval of the wrong count, with a correction of the wrong
sign, or with 850 devices or more exits non-zero, and so does any failed
simulation.

| Figure | Run | Meaning |
|---|---|---|
| lock_ppm, lock_signed_ppm | settling | magnitude and sign of the mean oscillator frequency error over the last 40 reference cycles, from oscillator edge times |
| settle_vctl_v | settling | vctl 4 ns before the last reference edge, where the transistor run starts |
| intervals_checked, count_errors | transistor | divider intervals after the first reference edge, and those whose oscillator periods differ from the mod word the datapath issued for them |
| correction_mv | transistor | change of the C1 voltage from the first to the last reference edge, read 4 ns before each; with the divider ahead it must be negative |
| power_mw | transistor | analog supply power from the first reference edge to the end (the co-simulated logic and its output inverters are on a separate supply and not counted) |
| sel_margin_ns, sel_edges | both | least time between a sel pin edge and any detector pulse after the first reference edge, and the sel edges seen |
| device_count | whole deck | kit devices of the deck: analog top, datapath output inverters, reference buffer and spine load |
| target_ghz | all | the target frequency of the word |
| band, vctl_ring_bench_v, held_*, vctl_preset_v, kvco_mhz_per_v, divider_delay_ps | steps 1 to 4 | band (0 to 31), presets, the whole deck's gain at the preset and delay from an oscillator edge to div_a |
| cpu_s | all | CPU seconds of every process the bench started |

With `--whole` (bench loop_whole), steps 5 and 6 are replaced by the whole deck
for 2.5 us, which prints lock_ppm, power_mw over its last 1 us and the sel
margin.

## 4. Results with the current-fed ring

The runs below were made with the current-fed ring, its reference and the
5-bit band bank (`signoff sim signoff/ullfracn.toml loop --corner tt` and
`--corner ss`, and `make loop NF=12.37` at tt). All figures are from the
schematic. The settling runs at tt are plotted in doc/plots/lock_tt.png and
doc/plots/lock_tt_nf12.37.png.

| Figure | Limit | tt, N.F 23.99 | ss, N.F 23.99 | tt, N.F 12.37 |
|---|---|---|---|---|
| lock_ppm (settling run) | at most 100 | 33.1 | 32.5 | 0.84 |
| band, settled vctl (V) | 0.6 to 1.1 (plan) | 28, 0.915 | 31, 1.007 | 14, 0.842 |
| Kvco of the whole deck at the preset (MHz/V) | | 545 | 443 | 278 |
| count_errors of intervals_checked | 0 | 0 of 9 | 0 of 9 | 0 of 9 |
| correction_mv | below 0 | -3.28 | -6.07 | -3.36 |
| power_mw | at most 40 | 4.26 | 3.13 | 3.12 |
| sel_margin_ns | at least 3 | 8.26 | 7.92 | 7.87 |
| device_count | under 850 | 807 | 807 | 807 |
| cpu_s | | 1569 | 1357 | 1290 |

The three runs ran side by side on a shared machine, so their CPU times are
higher than a run alone. The pump code is held at 16, so with Kvco/N near 19
to 23 MHz/V the loop gain in these runs is above the nominal one that gain
calibration would set.
