# Phase-frequency detector (pfd)

## 1. Design

Two sky130_fd_sc_hd__dfrtp_1 flops with D tied high are clocked by ref and div. Each Q
drives an inv_1 (upb, dnb) and an inv_2 (up, dn). An a21oi_1 of the buffered up and dn
and of clr resets both flops, so the reset starts only after both pump pins are fully
high, and clr holds the detector cleared. Its NMOS pair for up and dn is the one of the
nand2_1 it replaced, so the reset delay is unchanged. The
overlap that results is 0.34 ns at tt, which covers the pump's bus gates, and there is
no dead zone. Both loop instances (ref against div_a, ref against div_b) are the same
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

The figures in this section were taken with the nand2_1 reset gate, before the clr input
was added. The pfd bench drives both detectors from a kit inv_2 and inv_4 on each input, with 80 ps
source edges, and loads them with the real pump and bias block at code 16, trim 16,
eight cells on each path, with out held at 0.85 V. Widths are read at the pump pins of
path A. The figures below are from that bench at tt and ss.

| Figure | tt | ss |
|---|---|---|
| reset overlap at zero phase (ps) | 342 | 476 |
| up - dn width at 0, +20, -20 ps (ps) | -1.1, 18.8, -21.4 | -1.9, 18.0, -22.2 |
| up - dn width at +1, -1 ns (ps) | 999.0, -1001.8 | 998.2, -1002.7 |
| pump charge slope over +-20 ps (uA) | 99.9 | 80.6 |
| Icp from +-1 ns cycles (uA) | 95.1 | 76.7 |
| UP and DN charge gain from 1 ns cycles (uA) | 95.8, 94.4 | 77.1, 76.3 |
| pulsed UP/DN mismatch (%) | 1.4 | 1.1 |
| static phase offset, untrimmed, nominal devices (ps) | -43.8 | -12.4 |
| charge change of a zero cycle after a 1 ns UP cycle (fC) | -2.0 | -1.7 |

The ff corner was not run on this bench.

The offset is negative, so DN delivers more charge at zero phase. The trim code that
cancels it at tt is about 10 (six steps of 7.3 ps of UP leak). No mismatch samples were
run, so the A/B skew with mismatch and the offset with mismatch are left to the
detector and pump bench of the loop.

## 4. Device count

Each instance holds 74 transistors (two dfrtp_1 of 28, two inv_1, two inv_2, one a21oi_1).
