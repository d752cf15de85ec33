# Divider chain and retime flop

## 1. Design

The divider is a chain of four TSPC 2/3 cells of the Vaucher type with range extension. The modulus is M = 16 mod4 + 8 mod3 + 4 mod2 + 2 mod1 + mod0. With mod4 high all four cells count and M runs from 16 to 31. With mod4 low the last cell is held and the modulus input of the third cell is forced high, so M runs from 8 to 15. M below 8 (mod4 and mod3 both low) is not supported.

Each cell divides its input clock by 2, or by 3 once in every output cycle when its program bit is set and its modulus input is high. It holds three TSPC flops on the rising edge of its input clock, with the logic placed in each flop's input stage. The table below gives the next state of each flop.

| Flop | Next state | Use |
|---|---|---|
| a | not (a or b) | output clock to the next cell |
| b | a and m and p | the extra input period |
| e | (a and m and not p) or b | end-of-cycle pulse to the cell before |

A cell spends its extra period before it raises e, so the extra periods run from the last cell to the first without overlap and every bit of one output interval is read from the same modulus. While mod4 is low, the last cell is loaded at each of its clock edges with a high and b and e low. This is the state in which a four-cell count starts, so a change between 15 and 16 takes effect cleanly at the output edge.

In the second cell, e is a latch that is open while the cell's clock (c1) is low and holds while it is high, in place of a flop. The first cell reads m1 only at the clock edge after c1 rises, while the latch holds the value that a flop would have taken at that rise. The value is settled half a period of c1 or more before the read, so the second cell's clock-to-output delay is no longer part of the first cell's one-period path. That path is now the first cell's own loop from the clock through flop a into flops b and e.

`first` is e of the first cell. It is high for exactly one clock period and rises one flop delay after the clock edge that starts the last period of the divider cycle. `out` is the inverse of e of the third cell. It rises at the start of each divider cycle and is low for the last period of the third cell's input clock (4 to 7 clock periods).

The chain has no reset. From power-up it can start in an unused state, and up to three output intervals are then short before the count settles.

## 2. Ports

The ports of the two subcircuits are listed below in their netlist order.

| Subcircuit | Port | Direction | Function |
|---|---|---|---|
| divider | clk | in | ring output, full swing |
| divider | mod4 to mod0 | in | modulus M in plain binary, mod4 the MSB, 1.8 V CMOS |
| divider | out | out | div_clk to the logic, one rising edge each divider cycle, about 20 fF load |
| divider | first | out | first-cell output, to the D input of retime flop 1 |
| divider | VDD, VSS | supply | |
| retime | clk | in | ring output, the same net as the divider's clk |
| retime | d | in | first (flop 1) or div_a (flop 2) |
| retime | q | out | div_a (flop 1) or div_b (flop 2) |
| retime | VDD, VSS | supply | |

The divider holds 195 transistors (the first and third cells of 47, the second cell of 46, a last cell of 53 with the range gate, and the output inverter). A retime flop holds 11. Flop 1, flop 2 and the dummy flop on div_b add 33.

Flop 1, flop 2, the dummy flop on div_b and the div_a and div_b wire estimates form the retime pair cell `ullfracn_edge` (cells/ullfracn_edge.spice), which the analog top instantiates. Its ports are listed below.

| Subcircuit | Port | Direction | Function |
|---|---|---|---|
| ullfracn_edge | vco | in | ring output, clock of all three flops |
| ullfracn_edge | first | in | first-cell output of the divider |
| ullfracn_edge | div_a, div_b | out | retimed divider edge to detector A, and the same edge one period later to detector B |
| ullfracn_edge | VDD, VSS | supply | |

## 3. Timing

### 3.1 Modulus

The value of mod registered at rising edge k of out sets the length of the interval from edge k to edge k+1. The chain makes its last read for the interval before edge k one clock period ahead of the cycle start, which is before edge k, so mod can change at any time after edge k. The first read of the new interval is the rising edge of the third cell's clock, four clock periods after the cycle start, which falls 4 T - 0.245 ns after edge k at tt (T is the clock period).

mod must be settled no later than 4 T - 0.65 ns after rising edge k of out at tt and held until edge k+1. The 0.4 ns between the settling time and the read covers the range-select gate and the setup of the third cell. The window at common clock frequencies is given below for tt.

| Clock | First read after out | mod settled by |
|---|---|---|
| 1.2 GHz | 3.09 ns | 2.68 ns |
| 1.5 GHz | 2.42 ns | 2.02 ns |
| 1.7 GHz | 2.11 ns | 1.70 ns |
| 1.9 GHz | 1.86 ns | 1.46 ns |

At 1.9 GHz and tt, a logic delay of 1.67 ns was caught too late and a delay of 1.51 ns was caught in time, so the true limit lies between them. With the logic's delay of 0.3 to 1.5 ns the contract holds up to about 1.75 GHz at tt. At ss and 1.5 GHz, a step of mod4 that settled 2.00 ns after out was caught in time and one at 2.18 ns was caught too late, so the logic's slow end leaves little margin there. At ff, words that settled 1.26 to 1.32 ns after out were caught in time at 2.2 GHz and too late at 2.62 GHz, so the ring's top at ff must stay near 2.2 GHz unless the logic launches mod sooner.

### 3.2 Edges

out rises 0.63 ns after the clock edge that starts the cycle at tt (0.86 ns at ss, 0.49 ns at ff). div_a rises 0.10 ns after the same edge at tt, so div_clk follows div_a by about 0.5 ns.

### 3.3 Retime pair

Flop 1 samples first on the clock edge that starts the cycle, one period after first rises. Flop 2 samples div_a one period later. div_a and div_b each drive one detector clock pin (sky130_fd_sc_hd__dfrtp_1 CLK), one retime input and the same wire estimate, and all three flops share one clock net. The retime flop takes a rising input up to 27 ps after its clock edge and needs none ahead of it (setup -12 ps at tt), so first, which rises 110 to 150 ps after its clock edge, leaves a wide setup margin and about 86 ps of hold margin. The flop's output stage is sized so that div_a rises as fast as the reference at the other detector pin: 53 against 49 ps from 20 to 80% at ss devices, 1.71 V and -40 C. The detector's flop takes longer from a slower clock edge, and with the former output stage (1.26/0.64 um) div_a rose in 124 ps there and the DN pulse started 31 ps late (the note on the static offset at slow devices, 1.71 V and -40 C).

## 4. Verification

The divider bench counts M = 8, 15, 16, 24 and 31 at 0.6 GHz and at a high clock of 1.25 times the ring's highest frequency at the corner. It then raises the clock in steps of 20% at M = 31 and M = 15, and f_toggle_ghz is the highest step at which both count right. The ring tops used by both divider benches are given below. The benches recognise the corner by its supply.

| Corner | Ring top | High clock of the divider bench |
|---|---|---|
| ss | 1.50 GHz | 1.875 GHz |
| tt | 1.70 GHz | 2.125 GHz |
| ff | 2.20 GHz | 2.75 GHz |

The divider_seq bench runs two dividers at the ring top, each with its own modulus register on div_clk. The register steps through the words 16, 15, 18, 15, 14, 17, 14, 11, 26, 24, 23, 25, 24, 15 and repeats them, so every step across the range boundary by up to 3 (15-16-15, 15-18-15, 14-17-14), the steps around the top (24-23-25-24) and the moduli 11 and 26 occur once a pass. Each word is launched 150 ps after the register's clock and driven onto the pins by kit buffers. The early register is clocked by out, and its words settle about 0.3 ns after the edge. The late register is clocked through eight kit buffers, so its words settle 1.5 ns or more after the edge at tt, the slow end of the logic, and the delay follows the corner.

The post script skips the first three intervals and reads the modulus in force over each later interval from the pins half a clock period before its closing edge. miscounts is the number of intervals whose count differs from that modulus, plus the number of programmed steps that no pair of checked intervals covered, so a run that checks nothing fails the row.

## 5. Results

The figures below are from the schematic with junction areas and estimated wire loads. Each was run with `signoff sim signoff/ullfracn.toml BENCH --corner C` on the chain with the latched second cell.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| high clock (GHz) | 2.125 | 1.875 | 2.75 | divider |
| count at the high clock, M = 8, 15, 16, 24, 31 | 8, 15, 16, 24, 31 | 8, 15, 16, 24, 31 | 8, 15, 16, 24, 31 | divider |
| count at 0.6 GHz, same moduli | 8, 15, 16, 24, 31 | 8, 15, 16, 24, 31 | 8, 15, 16, 24, 31 | divider |
| f_toggle_ghz | 3.672 (last step) | 2.7 | 4.752 (last step) | divider |
| first_delay_ps | 108.6 | 151.4 | 83.9 | divider |
| out_delay_ps | 634 | 861 | 492 | divider |
| out high and low at M = 8, 1.2 GHz (ns) | 3.33, 3.33 | 3.35, 3.31 | 3.33, 3.34 | divider |
| power_mw at 1.2 GHz, M = 24 | 0.205 | 0.191 | 0.220 | divider |
| miscounts | 0 | 0 | 0 | divider_seq |
| intervals checked, early and late | 15, 16 | 16, 16 | 16, 15 | divider_seq |
| early words settled after out (ns) | 0.27 to 0.33 | 0.31 to 0.37 | 0.26 to 0.32 | divider_seq |
| late words settled after out (ns) | 1.55 to 1.61 | 1.93 to 2.00 | 1.26 to 1.32 | divider_seq |

The miscounts and intervals of divider_seq are from the bench of 330 periods with its behavioural clock. The settling times of the words were read on the earlier bench of 360 periods with a pulse clock, whose out edges lay within 0.6 ps of the present bench's at tt.

At ss the ladder step of 3.24 GHz miscounted, so the chain toggles at 2.7 GHz there, 1.44 times the high clock. At tt and ff every step counted right, so the limit lies above the last step. The settling times of the words were read from the waveform file of each run with a scratch script and are not printed by the bench.

The retime bench gives the figures below with the widened output stage (signoff sim of retime at tt, ss and ff on commit 2bf27aa).

| Figure | tt | ss | ff |
|---|---|---|---|
| setup_margin_pct, worst of 0.6 and 1.2 GHz | 87.8 | 83.5 | 91.1 |
| hold_margin_pct, worst of 0.6 and 1.2 GHz | 5.2 | 7.3 | 4.5 |
| clock to div_a at 1.2 GHz (ps) | 102.5 | 139.1 | 77.5 |
| div_a rise, 20 to 80% (ps) | 34.5 | 45.0 | 27.5 |
| ab_delay_err_ps | 2.22 | 1.80 | 2.06 |
| ab_mismatch_ps (clock-to-output, A against B) | 1.05 | 1.10 | 0.88 |

With the former output stage the clock to div_a was 127.4, 176.1 and 100.3 ps, the rise of div_a 72.4, 87.4 and 64.7 ps and the hold margin 5.7, 7.8 and 4.1% (the same bench on commit 0cb5ad2).

ab_delay_err_ps includes about 1.2 ps by which one clock edge differs from the next, because the divider's load on the clock net depends on its state.

## 6. Limits and open items

The modulus timing sets the highest ring frequency at which the sequence counts right. With late words from the slow end of the logic, the chain counted every interval at 2.2 GHz at ff and miscounted 14 of 18 at 2.62 GHz (see the note on late modulus words at ff). A ring top above 2.2 GHz at ff needs mod launched sooner, or out moved earlier in the divider cycle.

No mismatch samples have been run on any divider bench.
