# Phase-frequency detector (pfd)

## 1. Design

Two sky130_fd_sc_hd__dfrtp_1 flops with D tied high are clocked by ref and div. Each Q
drives an inv_1 (upb, dnb), which drives an output inverter of two standard-vt devices
(PMOS 8 um, NMOS 4 um, length 0.15 um) onto up or dn. Each pump pin carries about 16 fF
of drawn wire beside the pump's pulse inverter and bus gates. The kit inv_2, with its
hvt PMOS of 2 um, rose in 310 ps into the 14 fF of an earlier drawing, and the output
pair rises in about 87 ps and falls in about 84 ps at the pump's gates (extracted pump,
tt). An a21oi_1 of the buffered up and dn
and of clr resets both flops, so the reset starts only after both pump pins are fully
high, and clr holds the detector cleared. The overlap that results is 0.41 ns at tt with
the pump's schematic and 0.43 ns with the extracted pump (pfdcp bench), which covers the
pump's bus gates, and there is no dead zone. With the extracted pump it is 0.59 ns at ss
and 0.33 ns at ff. Both loop instances (ref against div_a, ref against div_b) are the same
netlist with the same pump load, so they add no A/B skew of their own.

## 2. Ports

The ports are listed below in subcircuit order.

| Port | Direction | Meaning |
|---|---|---|
| ref | in | reference clock, rising edge sets up |
| div | in | divider clock (div_a or div_b), rising edge sets dn |
| clr | in | high holds both flops in reset with no pulse, low releases the detector |
| up, upb | out | UP pulse and its complement, full swing |
| dn, dnb | out | DN pulse and its complement, full swing |
| VDD, VSS | supply | 1.8 V |

## 3. Results

The figures below were taken with the kit inv_2 output stage and have not been run
again with the present one. The pfd bench drives both detectors from a kit inv_2 and inv_4 on each input, with 80 ps
source edges, and loads them with the real pump and bias block at code 16, trim 16,
eight cells on each path, with out held at 0.85 V. Both detectors see the same div
input here, and clr is tied low. Widths are read at the pump pins of path A. The tt
column below was run with the a21oi_1 reset gate. The ss column was run with the
nand2_1 gate before clr was added, and has not been run again.

| Figure | tt | ss |
|---|---|---|
| reset overlap at zero phase (ps) | 352 | 476 |
| up - dn width at 0, +20, -20 ps (ps) | -1.1, 18.8, -21.4 | -1.9, 18.0, -22.2 |
| up - dn width at +1, -1 ns (ps) | 999.0, -1001.7 | 998.2, -1002.7 |
| pump charge slope over +-20 ps (uA) | 99.8 | 80.6 |
| Icp from +-1 ns cycles (uA) | 95.0 | 76.7 |
| UP and DN charge gain from 1 ns cycles (uA) | 95.6, 94.3 | 77.1, 76.3 |
| pulsed UP/DN mismatch (%) | 1.4 | 1.1 |
| static phase offset, untrimmed, nominal devices (ps) | -42.6 | -12.4 |
| charge change of a zero cycle after a 1 ns UP cycle (fC) | -2.0 | -1.7 |

The ff corner was not run on this bench.

The offset is negative in this bench's sign, so DN delivers more charge at zero phase.
The detector and pump bench (pfdcp) reads the offset with divider B one oscillator
period after divider A, as in the loop, and with mismatch samples. Its figures are in
its own datasheet.

## 4. Device count

Each instance holds 70 transistors (two dfrtp_1 of 28, two inv_1, the two output pairs, one a21oi_1).
