# Ring oscillator and its reference

## 1. Design

The ring is a current-fed oscillator of three inverters. A wide lvt PMOS
(xsrc) feeds a rail node, vring, with a current, and the inverters run from
that node to VSS. The rail voltage is not supplied but set by the inverters
at the current they are given, between about 1.2 and 1.4 V, so the swing of
the ring nodes does not follow VDD. Every node carries a small tap inverter
that runs from the rail, so it trips at the middle of the node's swing, where
the node has 49 to 50% duty at every corner. The tap of n3 drives the output
chain: a level-up stage from VDD with an hvt PMOS, which stays off with the
rail at its gate when VDD is 1.89 V, then an inverter and the out driver. The
level-up stage's NMOS width sets the duty of out and of clk_out behind the
buffer near 50%, and the chain keeps out in phase with n3.

The ring current is 2.6 times the current drawn from the diode node iref.
Two currents are drawn from it: a degenerated lvt nfet driven by vctl, and a
reference current of about 180 uA from the block ringref. ringref is a
self-biased loop that holds the Vgs of an lvt nfet across a high_po
resistor, with its own start-up. Its output device takes its gate through a
2.5 Mohm xhigh_po resistor, which with the gate's 1.3 pF puts a pole near
50 kHz, so that the loop's flicker reaches the ring only where the PLL's
loop removes it. An lvt switch bypasses the resistor while pd is high and
for about 0.6 us after release, so that the reference settles within the
sequencer's power-up wait of 128 reference cycles. Its current falls about 13% from -40 to
125 C, which cancels the rise of the current-fed ring at fixed current. At
vctl 0.85 V the vctl current is nearly flat with temperature.

Each ring node carries a fixed MIM capacitor of 3.25 um square and a band
bank of units of 1.55 um square (about 5.8 fF at tt), each group switched
to VSS by an nfet. The bank has three parts: a binary bank of 15 units on
band3 to band0, a second binary bank of 15 units that follows band3 to
band0 only while band4 is low, and 17 units on band4. A set band bit removes
its capacitors, so code 0 is the slowest band and code 31 the fastest. The
units left on each node are listed below.

| Band code | Bank units on each node |
|---|---|
| 16 to 31 | 31 less the code, 15 to 0 |
| 0 to 15 | 17 plus twice (15 less the code), 47 to 17 |

The bands below 16 carry the larger load, and their steps are twice as large
in capacitance, so the step of frequency from one band to the next stays
within 2.7 to 6.4% at every corner. The largest step is the one from band 15
to band 16. The unit is about 5.0% of the node load of the top band at tt
and 5.8% at ss.

With pd high, ringref does not stop. xoa pulls node a down against xm2,
which then carries the mirror's current, so a stays above xout's threshold
and xout keeps drawing the ring's current.

## 2. Ports

The ports of the two subcircuits are listed below in their netlist order.

| Subcircuit | Port | Direction | Function |
|---|---|---|---|
| ring | vctl | in | control voltage, 0.5 to 1.2 V |
| ring | band4 to band0 | in | band code, band4 the MSB, 1.8 V CMOS |
| ring | pd | in | power-down input. The ring keeps running while pd is high, because ringref keeps drawing current from iref |
| ring | out | out | ring output to the divider, retime flops and buffer |
| ring | outb | out | complement, one stage from n3, 10 fF at most |
| ring | iref | in | bias diode node, to ringref's iref |
| ring | VDD, VSS | supply | |
| ringref | pd | in | 1 pulls node a low, but the reference keeps sinking current from iref |
| ringref | iref | out | reference current sunk from the ring's iref |
| ringref | VDD, VSS | supply | |

The ring holds 117 kit devices and ringref 23.

## 3. Benches

The figures of each bench are given in Section 4 with the run that made them.

| Bench | Deck or script | What it gives |
|---|---|---|
| ring | python/ullfracn/ring_bench.py | every band at vctl 0.5, 0.85 and 1.2 V, range, least overlap, the band and lock vctl of 0.6 and 1.2 GHz, ring power, vctl load, and clk_out's duty, swing and missed cycles at those two lock points |
| drift | python/ullfracn/drift.py | vctl needed at the opposite corner of the supply and temperature box, largest move at fixed band and vctl, supply sensitivity |
| ring_start | benches/ring_start_tb.sp | time from pd release to the tenth edge at band 0, vctl 0.5 V, and band 31, vctl 1.2 V |
| ringref | benches/ringref_tb.sp | reference current at 1.71 and 1.89 V, and after release from pd |
| buffer | benches/buffer_tb.sp | clk_out's duty and the buffer's power, the buffer driven by the ring at band 31 and band 0 with vctl 0.85 V |

The ring and drift benches load the ring output with its real next stages:
the divider at modulus 16, retime flop 1, flop 2 and the dummy flop, and the
buffer with one sky130_fd_sc_hd__clkbuf_16 input and 300 fF, plus the 15 fF
wire estimate of the analog top. Ring power is taken from a supply of its
own that feeds only the ring and ringref. Each point starts from clamps that
hold the ring unbalanced and its rail at 1.3 V for the operating point only,
settles for 5 ns and is measured over the whole cycles that follow, five or
more. A point sized from bands already measured in the same run gets about
51 steps a cycle, one sized from the fit of the bank 50 or more. The
operating point of band 0 at the same vctl, supply and temperature serves as
the nodeset of the other points, which spares them gmin stepping.

At the band and lock vctl of 0.6 and 1.2 GHz the ring bench runs the ring
once more for ten cycles at steps of 5 ps, with every device evaluated, and
reads clk_out and the output of the spine's clkbuf_16. It gives clk_out's
duty at VDD/2 over whole ring cycles, its least swing in any cycle, and the
ring cycles in which clk_out or the clkbuf_16 did not rise exactly once. The
rows clk_out_duty_low and clk_out_duty_high hold the duty within the plan's
45 to 55%, clk_out_swing holds the swing at 90% of VDD or more, and
clk_out_cycles allows no missed cycle.

The band search rule of the logic is applied to frequencies at vctl 0.85 V:
from band 0 up to the first band above the target, then the nearer of that
band and the one below, the upper on a tie. The drift bench chooses the band
this way at each corner of the box (1.71 and 1.89 V, -40 and 125 C) for 0.6,
0.9 and 1.2 GHz, and finds the vctl that the same band needs at the opposite
corner. It simulates only the bands near each target: five coarse bands,
then the bands around the crossing.

## 4. Results

The figures below come from the schematic with junction areas and wire
estimates.
The ring bench figures at the three corners of the specification are listed
below (`signoff sim signoff/ullfracn.toml ring --corner C`, one corner a run
with RING_WORKERS=2, 2026-12-22, commit ca23fb6). The tuning curves of every
band are plotted in doc/plots/ring_tuning.png from the same runs.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency of the continuous range (GHz) | at most 0.6 | 0.376 | 0.275 | 0.539 |
| Highest frequency of the continuous range (GHz) | at least 1.2 | 1.694 | 1.331 | 2.229 |
| Least overlap of adjacent bands in 0.6 to 1.2 GHz (%) | at least 10 | 82.2 | 76.9 | 85.0 |
| Largest step of adjacent bands at 0.85 V (%) | | 5.85 | 6.34 | 5.27 |
| Band and lock vctl of 0.6 GHz (V) | 0.6 to 1.1 | 9, 0.896 | 15, 0.903 | 0, 0.794 |
| Band and lock vctl of 1.2 GHz (V) | 0.6 to 1.1 | 27, 0.820 | 31, 0.898 | 18, 0.839 |
| Kvco/f at 0.6 and 1.2 GHz (1/V) | | 0.45, 0.44 | 0.37, 0.36 | 0.48, 0.48 |
| Kvco at 1.2 GHz (MHz/V) | | 530 | 427 | 577 |
| Ring and reference power at 1.2 GHz (mW) | at most 8 | 1.68 | 1.39 | 2.08 |
| vctl load (fF) | under 500 | 56 | 58 | 55 |
| CPU time of the bench (s) | | 526 | 528 | 552 |

The plan asks for 70% overlap and for lock within 0.1 V of 0.85 V, and both
hold at every corner. The least overlap is 76.9% at ss, and every lock of
0.6 and 1.2 GHz lies within 0.056 V of 0.85 V. Kvco/f is 0.36 to 0.48 per
volt, so Kvco/N is 18 to 24 MHz/V rather than 15. The gain calibration sets
the pump code from the measured slope, which gives codes near 4 to 11 for
these gains.

The clk_out rows read the figures below in the CI run of 2026-12-23 on
commit 16f4b12 (schematic, ring bench). The ring bench's other figures in
that run were a range of 0.374 to 1.668, 0.274 to 1.314 and 0.536 to
2.190 GHz and a least overlap of 82.5, 77.2 and 85.1% at tt, ss and ff; the
table above is from the former output chain, with which the ring ran about
1.5% faster at a given band and vctl.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Duty of clk_out at 0.6 and 1.2 GHz (%) | 45 to 55 | 48.98, 51.83 | 48.39, 50.00 | 48.63, 51.85 |
| Least swing of clk_out (% of VDD) | at least 90 | 102.9 | 102.1 | 102.8 |
| Ring cycles that clk_out or the clkbuf_16 missed | 0 | 0 | 0 | 0 |

The drift bench figures are listed below
(`signoff sim signoff/ullfracn.toml drift --corner C`, one corner a run with
RING_WORKERS=2, 2026-12-22, commit ca23fb6). The rows drift_window and
drift_window_low hold the highest and lowest vctl.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest vctl needed at the opposite corner (V) | at least 0.5 | 0.711 | 0.626 | 0.699 |
| Highest vctl needed at the opposite corner (V) | at most 1.2 | 1.005 | 0.956 | 1.015 |
| Largest move at fixed band and vctl 0.85 V, opposite corners (%) | at most 7 | 4.6 | 5.8 | 6.4 |
| Supply sensitivity at fixed band and vctl (% per %) | | 0.38 | 0.39 | 0.32 |
| CPU time of the bench (s) | | 414 | 328 | 411 |

Supply sets most of the move. The reference current alone moves 2.4% at tt,
4.4% at ss and 2.7% at ff from 1.71 to 1.89 V, and the rail source adds the
rest through its output conductance.

The start-up and reference benches give the figures below
(`signoff sim signoff/ullfracn.toml ring_start ringref --corner tt,ss,ff`,
commit ca23fb6).

| Figure | tt | ss | ff |
|---|---|---|---|
| Tenth edge after pd release, band 0 at vctl 0.5 V (ns) | 17.5 | 22.1 | 10.7 |
| Tenth edge after pd release, band 31 at vctl 1.2 V (ns) | 6.3 | 6.7 | 4.2 |
| Reference current at 1.71 V, 230 ns after pd release (uA) | 178.0 | 149.9 | 208.4 |
| Change of the reference current from 1.71 to 1.89 V (%) | 2.4 | 4.4 | 2.7 |

The ring bench takes 9 CPU minutes a corner and the drift bench 5 to 7 in
the runs above, against about 6 and 8 minutes planned. The runs shared the
host at a load of 8 to 9, and the same benches took 6 to 7 and 4 to 5
minutes in the runs of the band-plan note on a less loaded host. The filter itself
costs about 4%, from six tuning points at ss with and without it run side
by side (57 and 59 CPU s). Each point with the real next stages costs about
5.5 times the ring alone (the divider alone about 3 times), and the fast
bands at ff need the most time steps.
