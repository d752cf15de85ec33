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

The UP gates are mirrored from vbp, which the pump code DAC sets. A replica branch (one UP
source, one DN source and copies of the switches in series) feeds an amplifier that
moves vbn until the replica midpoint equals out, so the DN current equals the UP current
at the present output voltage. No device is stacked above the UP source.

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

The pump holds 200 kit devices (197 transistors, 3 MIM capacitors), counted as instance
lines by python/ullfracn/netcount.py.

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
see equal loads (doc/notes/cp-extracted-pulse-wiring.md). A substrate tap ring inside an n-well tap ring
encloses the block. The dump capacitor lies over the rows above the array and the vbp and
vbn capacitors over the rows below it.

Wide devices are drawn as parallel fingers of the schematic's length, whose widths LVS
adds: the bus PMOS as four fingers of 2 um, the out-gate NMOS as two of 2.75 um, the
dump-gate NMOS as two of 2 um, the follower pair as eight of 4 um and its load as two of
4 um. Every DAC, trim and cell unit keeps its own width. The schematic keeps its sizes,
except the pulse inverters, which were doubled to 2 and 1 um for their extracted wire,
and has lost its estimated wire loads, since the extracted netlist takes their place.
The results of Section 4 were taken with those wire loads and the narrower inverters.

The figures below are from `signoff run signoff/pump.toml` on this drawing (extracted
layout, 2026-12-21), which ends SIGNOFF PASS, and from the extracted netlist in
build/extracted/cp.spice. A bus figure is the sum of the wiring capacitors on the net,
coupling included; junction capacitance is carried by the devices' areas.

| Figure | tt | ss | ff |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | | |
| LVS | 200 devices and 34 ports match | | |
| Area (cp.area_um2) | 15462 um² (127.6 x 112.7 um with the tap rings) | | |
| Wiring capacitance (cp.wiring_fF) | 2396 fF | | |
| UP/DN mismatch over 0.6 to 1.1 V, all cells on A, then on B (cp.mismatch_pct) | 0.116% | 0.100% | 0.129% |
| bus_ua / bus_ub, difference | 31.637 / 31.626 fF, -0.010 fF | | |
| bus_da / bus_db, difference | 30.963 / 30.909 fF, -0.054 fF | | |
| Pulse nets, least and most | 13.8 / 17.1 fF | | |

The pfdcp bench with the extracted pump in the loop configuration (a trial, which the
configuration does not keep yet, doc/notes/cp-extracted-lone-pulse.md) gave the figures
below at nominal devices (signoff sim of 2026-12-21, /tmp/lead/pfdcp4_tt, _ss and _ff),
beside those of the schematic in the CI run of 2026-12-21 on commit 9d7b706, which had
the estimated wire loads and pulse inverters half as wide.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| Static offset (ps) | 10.72 | 18.91 | 15.61 | 4.88 | 41.29 | 52.30 |
| A/B skew, DN (ps) | 0.73 | 1.92 | 1.30 | 2.63 | -0.11 | 1.03 |
| A/B skew, UP (ps) | -0.00 | 0.35 | -0.03 | 0.34 | -0.00 | 0.27 |
| Reference spur (dBc) | -70.56 | -69.51 | -78.97 | -70.93 | -63.42 | -65.14 |
| Charge curve nonlinearity, UP first (%) | 1.02 | 2.95 | 0.71 | 2.62 | 0.39 | 4.64 |
| Least reset overlap (ps) | 342 | 398 | 480 | 555 | 257 | 297 |
