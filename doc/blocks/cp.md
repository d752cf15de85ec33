# Split charge pump (cp)

## 1. Design

The pump holds 16 unit cells. Each cell has an UP source (PMOS 2/1 um) and a DN source
(NMOS 1/1 um) that run all the time. A static select pair in each cell steers both
sources to the path A buses (sel low) or the path B buses (sel high). Each of the four
buses (UP A, UP B, DN A, DN B) is switched by a transmission gate to out while its pulse
is high and to a dump node otherwise. Every PMOS of these gates is 8 um wide. The
NMOS of an out gate is 5.5 um and that of a dump gate 4 um, because their channel
charges set the static offset and these widths centre it over corners. A follower holds dump at the output voltage, so the
sources stay in saturation and no cell node swings when a bus changes over. The
follower's output is its own diode-connected input, so the idle cells' UP-DN difference
moves dump by that current over its gm, and each bus then steps by the dump error when
its pulse starts. Its tail is 48 cells of current (about 290 uA at tt), eight times the
first sizing, which brought the worst mismatch samples of the pfdcp bench from -168 ps
to +56 ps (ss) and from -117 ps to +25 ps (tt). A select
change moves a cell between two buses that both sit at dump, far from the pulses, and
leaves out untouched.

Each pulse pin drives an inverter (PMOS 8 um, NMOS 3 um) whose output is the pulse's
complement, and that complement drives a second inverter (4 and 2 um). The out gate of
a bus takes the pulse and its complement, its dump NMOS the complement and its dump
PMOS the second inverter's output. Each bus therefore reaches out before it leaves dump,
on both its NMOS and its PMOS side. The UP buses idle near 1.04 V, where their PMOS carry
the current, and a dump PMOS driven by the pulse itself left the bus floating for one
inverter delay at the start of every pulse. The charge it stored then reached out over
the next 0.5 ns, and lone UP pulses of the extracted pump carried up to 37% more charge
per ps than the cells' current (note "Extracted pump: a stronger pulse drive alone left lone UP pulses 10% high"). The DN buses have
the same stage, so that every pulse pin sees one load. Every pulse reaches the bus
gates with edges of 51 to 88 ps (10 to 90%) through the extracted wiring at tt.

The UP gates are mirrored from vbp, which the pump code DAC sets. A replica branch (four
UP sources, four DN sources and copies of the switches in series, each drawn as four
fingers) feeds an amplifier that moves vbn until the replica midpoint equals out, so the
DN current equals the UP current at the present output voltage. The replica is four
cells wide because its own mismatch against the 16 cells set most of a path's UP/DN
mismatch, and with it the static offset of the mismatch samples (note "Extracted pump:
the single-cell replica set the offset of the mismatch samples"). No device is stacked
above the UP source.

## 2. Ports

The ports are listed below in subcircuit order.

| Port | Direction | Meaning |
|---|---|---|
| up_a, dn_a, up_b, dn_b | in | detector pulses, active high, full swing |
| sel15 .. sel0 | in | cell steering, low = path A, high = path B, static between pulses |
| pump4 .. pump0 | in | pump code, Icp = 95 uA x (pump + 16)/32 at tt |
| trim4 .. trim0 | in | offset trim, offset binary, code 16 = no leak |
| ibias | in | reference current from bias, sunk by a diode to VSS (24.8 uA at tt, about 0.72 V) |
| out | out | pump output to the filter input |
| VDD, VSS | supply | 1.8 V |

## 3. Pump code and trim

ibias enters a diode of 32 units and the DAC returns 16 + pump units into the UP diode,
which is four cell sources wide. The trim is a constant leak of (16 - trim) steps, UP for
codes below 16. Its steps are ratios of ibias, so one step is a fixed share of Icp at
code 16 and a fixed time at the 20 ns reference period. The step in ps scales with
16/(pump + 16) at other codes.

## 4. Results

The cp bench (DC, out forced, bias block included) gave the figures below. The
mismatch row is from `signoff sim signoff/ullfracn.toml cp` at each corner with the
out-gate NMOS at 5.5 um (it read 0.18, 0.14 and 0.13% at 4 um), and the other rows
are from the run before that change.

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp at code 16, 0.85 V (uA) | 94.9 | 76.2 | 119.6 |
| Icp at code 0 / 31 (uA) | 48.4 / 137.4 | 38.9 / 110.0 | 60.7 / 173.7 |
| UP/DN mismatch, worst over 0.6 to 1.1 V, A and B (%) | 0.15 | 0.12 | 0.15 |
| UP at 0.4 / 1.3 V (uA) | 95.5 / 92.9 | 76.8 / 73.3 | 120.0 / 117.5 |
| DN at 0.4 / 1.3 V (uA) | 95.1 / 92.9 | 76.4 / 73.0 | 119.7 / 117.6 |
| trim step (ps) | 7.26 | 7.14 | 7.30 |
| trim span, code 0 / 31 (ps) | +117 / -108 | +117 / -104 | +117 / -109 |

Icp follows VDD/R of the high_po resistors, so Icp R1 stays within the supply tolerance
of its tt value at every corner (ss gives 0.80 of tt Icp against R1 1.18 times higher).
Code 31 reaches 174 uA at ff for that reason.

## 5. Pulsed operation

The pfd bench drives the pump from two detectors with eight cells on each path and reads
the charge of each cycle into out at 0.85 V. Its figures are in the detector note. The
static mismatch above is a DC figure and carries no device mismatch, since no mismatch
samples were run on this block.

## 6. Device count

The pump holds 208 kit devices (205 transistors, 3 MIM capacitors), counted as instance
lines by python/ullfracn/netcount.py. Its extracted netlist holds 417 device lines,
because Magic extracts every finger as a device, against 469 before the follower tail
and the DAC and trim switches were drawn with few fingers. With it the loop bench at ff took 3770 CPU s
against the 2070 s allowed, so the PLL's benches take the extracted netlist with its
parallel fingers merged into 207 transistor lines, every wiring capacitor kept (`make
extracted`, note "Loop bench: the extracted pump's fingers nearly triple its CPU time").

## 7. Layout

The pump is drawn by layout/cp.py (`make layout`, which writes build/layout/cp.gds with
top cell cp), and `make layout-plot` draws doc/plots/cp_layout.png from it. Devices
stand in rows of one type, each row with its own tap strip, and every terminal reaches a
met1 track in the channel on the gate side of its row through a met2 stub. Nets that
leave a channel run on met2 spines along the left edge, where every port except the
selects is labelled. Each select is labelled on its met3 vertical at the lowest cell
channel.

Each of the 16 cells is one column, in the order 0, 2, ... 14, 15, 13, ... 1, so that
cells 2k and 2k + 1 sit mirrored about the centre of the array. A dummy UP source and a
dummy DN source, with every terminal on its rail, close each end of the two source rows.
The UP diode, the replica and the amplifier stand in the same rows, left of the array.
The path A switches and the path B switches lie in rows mirrored about the UP and the DN
bus channels, with the A and B tracks at mirrored positions and the pulse inverters and
transmission gates of each path at the left end of its row, so that each pulse net stays
within the two bus channels. A grounded met2 shield stands between the spines of every
two pulse pairs, the UP and DN pulse tracks of a path are kept apart by the out or dump
track, and path B's pulse tracks run on to path A's spines, so that both paths' pulses
see equal loads (note "Extracted pump: pulse nets too long, offset and A/B skew moved"). A substrate tap ring inside an n-well tap ring
encloses the block. The dump capacitor lies over the rows above the array and the vbp and
vbn capacitors over the rows below it.

The second inverters stand beside the first in the bus rows, and their outputs (upd_a,
upd_b, dnd_a, dnd_b) have tracks in both bus channels and spines of their own, each
group of three pulse spines between grounded shields. A grounded met1 track parts the
two paths' pulse tracks at the centre of each bus channel
(note "Extracted pump: the DN dump-gate tracks of paths A and B coupled 3.7 fF").

Wide devices are drawn as parallel fingers of the schematic's length, whose widths LVS
adds. The finger widths are listed below.

| Device | Fingers |
|---|---|
| bus PMOS, pulse inverter PMOS | 4 of 2 um |
| second inverter PMOS | 2 of 2 um |
| out-gate NMOS | 2 of 2.75 um |
| dump-gate NMOS | 2 of 2 um |
| pulse inverter NMOS | 2 of 1.5 um |
| second inverter NMOS | 1 of 2 um |
| follower pair, its load | 8 of 4 um, 2 of 4 um |
| follower tail | two halves of 6 fingers of 8 um |
| DAC and trim switches of 1, 2 and 4 units | 1 of 0.42, 0.84 and 1.68 um |
| DAC and trim switches of 8 and 16 units | 2 and 4 of 1.68 um |

The tail and the switches only need their total width, so they are drawn with few
fingers. Every DAC, trim and cell unit keeps its own finger, because their ratios set
the code and trim steps. The schematic has lost its estimated wire loads, since the
extracted netlist takes their place. The results of Section 4 were taken with those
wire loads, with pulse inverters of 1 and 0.5 um and without the second inverters.

The figures below are from `signoff run signoff/pump.toml` on this drawing (extracted
layout, 2026-12-21), which ends SIGNOFF PASS with the layout fault caught by LVS, and
from the extracted netlist in build/extracted/cp.spice. A bus figure is the sum of the wiring capacitors on the net,
coupling included; junction capacitance is carried by the devices' areas.

| Figure | tt | ss | ff |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | | |
| LVS | 208 devices and 34 ports match | | |
| Area (cp.area_um2) | 17878 um² (130.0 x 128.6 um with the tap rings) | | |
| Wiring capacitance (cp.wiring_fF) | 2604 fF | | |
| UP/DN mismatch over 0.6 to 1.1 V, all cells on A, then on B (cp.mismatch_pct) | 0.116% | 0.092% | 0.129% |
| bus_ua / bus_ub, difference | 31.677 / 31.671 fF, -0.005 fF | | |
| bus_da / bus_db, difference | 30.993 / 30.943 fF, -0.051 fF | | |
| Pulse nets, least and most | 14.5 / 22.4 fF | | |
| Extracted device lines | 417 | | |

The pfdcp bench with the extracted pump (`signoff sim signoff/ullfracn.toml pfdcp
--corner tt --samples 0`, the same at ss and ff, and at tt with `--schematic`, nominal
devices, 2026-12-21) gave the figures below. The schematic has not been run at ss and
ff on this drawing.

| Figure | tt schematic | tt extracted | ss extracted | ff extracted |
|---|---|---|---|---|
| Static offset (ps) | 2.01 | 0.95 | 17.30 | 24.92 |
| A/B skew, DN (ps) | 0.69 | 0.87 | 1.46 | 0.29 |
| A/B skew, UP (ps) | -0.00 | 0.20 | 0.21 | 0.16 |
| Reference spur (dBc) | -69.17 | -85.58 | -88.82 | -68.13 |
| Charge curve nonlinearity, UP first (%) | 0.17 | 0.52 | 0.23 | 0.33 |
| Charge curve nonlinearity, DN first (%) | 0.22 | 0.28 | 0.34 | 0.41 |
| Least reset overlap (ps) | 410 | 431 | 590 | 332 |
| Trim step (ps) | 6.85 | 6.03 | 7.13 | 6.27 |

These figures are of the drawing with the single-cell replica. With the replica four
cells wide, the CI run of 2026-12-21 on commit 98a42ee gave an extracted offset of
0.98, 17.58 and 24.90 ps at tt, ss and ff with nominal devices, a reference spur of
-84.47, -87.72 and -68.45 dBc, and a worst offset of the eight mismatch samples of
36.17, 58.64 and 53.99 ps (7.99, 6.24 and 5.50 ps after trim). The pump
configuration's figures above did not move with that change (area 17878 um², mismatch
0.116, 0.091 and 0.129%). The schematic at ss and ff, before the replica was widened,
gave an offset of 16.25 and 31.00 ps, a reference spur of -75.11 and -62.11 dBc and a
DN skew of 1.23 and 0.14 ps (`signoff sim ... pfdcp --schematic`, 2026-12-21).

Lone pulses of the extracted pump carry 1.033, 1.017 and 0.997 of the cells' current
per ps at 0, 0.21 and 0.42 ns (UP) and 0.990, 0.967 and 0.978 (DN), against 1.008,
0.994 and 0.990 and 0.999, 0.965 and 0.981 on the schematic
(note "Extracted pump: lone pulses carry up to 37% more charge per ps"). In the model's lone-pulse deck, which drives
the filter, the extracted pump's replica loop rings at half the reference rate, which
the held-output benches above do not show (note "Extracted pump: the replica loop rings at half the reference rate").
