# Ring oscillator and its reference

## 1. Design

The ring is a current-fed oscillator of three inverters. A wide lvt PMOS
(xsrc) feeds a rail node, vring, with a current, and the inverters run from
that node to VSS. The rail voltage is not supplied but set by the inverters
at the current they are given, between about 1.2 and 1.4 V, so the swing of
the ring nodes does not follow VDD. Taps and the output drivers run from VDD
and square the ring's swing up to full logic levels. The tap PMOS devices
are hvt, so that they stay off with the rail at their gate when VDD is
1.89 V.

The ring current is 2.6 times the current drawn from the diode node iref.
Two currents are drawn from it: a degenerated lvt nfet driven by vctl, and a
reference current of about 180 uA from the block ringref. ringref is a
self-biased loop that holds the Vgs of an lvt nfet across a high_po
resistor, with its own start-up. Its current falls about 13% from -40 to
125 C, which cancels the rise of the current-fed ring at fixed current. At
vctl 0.85 V the vctl current is nearly flat with temperature.

Each ring node carries a fixed MIM capacitor of 3.4 um square and a binary
bank of 31 units of 1.95 um square, each switched to VSS by an nfet. A set
band bit removes its capacitors, so code 0 is the slowest band and code 31
the fastest. The unit is about 8.7% of the node load of the top band, which
sets the top band's step.

With pd high, xsrc and the vctl path are off, ringref stops, and n1 is held
low. The rail then drains through the first stage, and no device fights
another. On release n2 follows the rail up while n3 stays low, so the ring
starts.

## 2. Ports

The ports of the two subcircuits are listed below in their netlist order.

| Subcircuit | Port | Direction | Function |
|---|---|---|---|
| ring | vctl | in | control voltage, 0.5 to 1.2 V |
| ring | band4 to band0 | in | band code, band4 the MSB, 1.8 V CMOS |
| ring | pd | in | 1 = ring stopped, no current |
| ring | out | out | ring output to the divider, retime flops and buffer |
| ring | outb | out | complement, one stage from n3, 10 fF at most |
| ring | iref | in | bias diode node, to ringref's iref |
| ring | VDD, VSS | supply | |
| ringref | pd | in | 1 = reference off |
| ringref | iref | out | reference current sunk from the ring's iref |
| ringref | VDD, VSS | supply | |

The ring holds 73 kit devices and ringref 11.

## 3. Benches

The figures of each bench are given in Section 4 with the run that made them.

| Bench | Deck or script | What it gives |
|---|---|---|
| ring | python/ullfracn/ring_bench.py | every band at vctl 0.5, 0.85 and 1.2 V, range, least overlap, the band and lock vctl of 0.6 and 1.2 GHz, ring power, vctl load |
| drift | python/ullfracn/drift.py | vctl needed at the opposite corner of the supply and temperature box, largest move at fixed band and vctl, supply sensitivity |
| ring_start | benches/ring_start_tb.sp | time from pd release to the tenth edge at band 0, vctl 0.5 V, and band 31, vctl 1.2 V |
| ringref | benches/ringref_tb.sp | reference current at 1.71 and 1.89 V, and after release from pd |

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
below (`signoff sim signoff/ullfracn.toml ring --corner tt,ss,ff`). The
tuning curves of every band are plotted in doc/plots/ring_tuning.png from
the same runs.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest frequency of the continuous range (GHz) | at most 0.6 | 0.372 | 0.276 | 0.524 |
| Highest frequency of the continuous range (GHz) | at least 1.2 | 1.660 | 1.304 | 2.183 |
| Least overlap of adjacent bands in 0.6 to 1.2 GHz (%) | at least 10 | 75.3 | 68.4 | 85.7 |
| Band and lock vctl of 0.6 GHz (V) | 0.6 to 1.1 | 13, 0.845 | 20, 0.891 | 0, 0.852 |
| Band and lock vctl of 1.2 GHz (V) | 0.6 to 1.1 | 28, 0.914 | 31, 0.953 | 23, 0.840 |
| Kvco/f at 0.6 and 1.2 GHz (1/V) | | 0.44, 0.44 | 0.38, 0.36 | 0.49, 0.48 |
| Kvco at 1.2 GHz (MHz/V) | | 531 | 432 | 577 |
| Ring and reference power at 1.2 GHz (mW) | at most 8 | 1.76 | 1.43 | 2.08 |
| vctl load (fF) | under 500 | 56 | 58 | 55 |
| CPU time of the bench (s) | | 545 | 486 | 939 |

The plan asks for 70% overlap and for lock within 0.1 V of 0.85 V. At ss the
least overlap is 68.4% and 1.2 GHz locks in band 31 at 0.953 V, 0.103 V from
0.85 V, because the binary bank's largest step falls in the top band, which
only ss uses for 1.2 GHz. Kvco/f is 0.36 to 0.49 per volt, so Kvco/N is 18
to 24 MHz/V rather than 15. The gain calibration sets the pump code from
the measured slope, which gives codes near 4 to 11 for these gains.

The drift bench figures are listed below
(`signoff sim signoff/ullfracn.toml drift --corner tt,ss,ff`). The rows
drift_window and drift_window_low hold the highest and lowest vctl.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Lowest vctl needed at the opposite corner (V) | at least 0.5 | 0.717 | 0.657 | 0.708 |
| Highest vctl needed at the opposite corner (V) | at most 1.2 | 1.009 | 0.993 | 1.033 |
| Largest move at fixed band and vctl 0.85 V, opposite corners (%) | at most 7 | 4.9 | 5.8 | 6.6 |
| Supply sensitivity at fixed band and vctl (% per %) | | 0.39 | 0.39 | 0.32 |
| CPU time of the bench (s) | | 568 | 623 | 656 |

Supply sets most of the move. The reference current alone moves 2.4% at tt,
4.4% at ss and 2.7% at ff from 1.71 to 1.89 V, and the rail source adds the
rest through its output conductance.

The start-up and reference benches give the figures below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Tenth edge after pd release, band 0 at vctl 0.5 V (ns) | 16.2 | 20.8 | 10.1 |
| Tenth edge after pd release, band 31 at vctl 1.2 V (ns) | 6.3 | 6.8 | 4.3 |
| Reference current at 1.71 V, 230 ns after pd release (uA) | 178.0 | 149.9 | 208.4 |
| Change of the reference current from 1.71 to 1.89 V (%) | 2.4 | 4.4 | 2.7 |

The ring and drift benches take 8 to 16 CPU minutes a corner, against about
6 and 8 minutes planned. Each point with the real next stages costs about
5.5 times the ring alone (the divider alone about 3 times), and the fast
bands at ff need the most time steps.
