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
settles for 5 ns and is measured over at least six cycles.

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
