# Transistor loop bench

## 1. Design

The bench `loop` (python/ullfracn/loop.py) runs the whole loop on transistors at
one corner: the analog top of cells/ullfracn_top.spice with every block from
cells/, the fractional datapath co-simulated through model/datapath_cosim.spice,
a reference of 50 MHz from a 50 ohm source behind two kit inverters, and the
clock spine load of one sky130_fd_sc_hd__clkbuf_16 input and 300 fF. The run is
at N.F = 23.99 (1.1995 GHz) with cancellation, dither and DWA on, pump code 16
and trim code 16. Every simulation of the bench is written into its own run
folder, and nothing is kept between runs.

## 2. Sequence

The bench takes the steps below at its corner.

| Step | What is run | What it gives |
|---|---|---|
| 1 | ring bench decks of the ring alone: 16 bands at 0.85 V, then the chosen band at 0.5 to 1.2 V | band (nearer of two neighbours, as the band search does) and the ring's curve |
| 2 | the datapath is compiled with the frequency word | datapath.vvp in the run folder |
| 3 | the whole deck for 80 ns with vctl held by the bias block's preset at 0.85 V and at the 0.5 or 1.2 V level | two points of the real oscillator, which correct the ring's curve for the real loads |
| 4 | the whole deck for 80 ns with the reference held low | time of the first divider edge at the preset |
| 5 | the whole deck for 2.5 us, reference 1 ns after the first divider edge | the figures below |

Each run starts from the operating point with every bias settled. For the
operating point only, one ring stage node is held low, so that the ring starts
at once, and both detectors are held in reset, so that no pump pulse stands at
t = 0. vctl and both filter capacitors are set to the preset by .ic.

## 3. Figures

The bench prints the figures below. A run with no sel edge, with a sel edge
closer than 3 ns to a detector pulse, or with 850 devices or more exits
non-zero, and so does any failed simulation.

| Figure | Meaning |
|---|---|
| lock_ppm | magnitude of the mean oscillator frequency error over the last 40 reference cycles, from oscillator edge times |
| lock_signed_ppm | the same with its sign |
| power_mw | analog supply power over the last 1 us (the co-simulated logic and its output inverters are on a separate supply and not counted) |
| sel_margin_ns | least time between a sel pin edge and any detector pulse after the first reference edge |
| sel_edges | sel pin edges seen after the first reference edge |
| initial_phase_ns | reference edge minus the divider edge before it, at the first reference edge |
| device_count | kit devices of the deck: analog top, datapath output inverters, reference buffer and spine load |
| vctl_preset_v, vctl_end_v, band, kvco_mhz_per_v | preset, final vctl and the oscillator's gain at the preset |
| cpu_s | CPU seconds of the ngspice runs of steps 3 to 5 |
