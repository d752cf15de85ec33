# Behavioural loop at tt

## 1. Design

The bench `behave` (benches/loop_behave_tb.sp) closes the loop at N.F = 23.99 with cancellation on around behavioural stand-ins. It holds the oscillator model (f0 = 1.2 GHz at v0 = 0.85 V, k1 = 360 MHz/V, k2 = 0, 0.3 pF on vctl), the verilated divider model with MOD_LATENCY = 0, the behavioural detectors and split pump (16 cells of 5.9375 uA, 250 ps reset delay), the filter block of cells/filter.spice and the datapath through datapath_cosim. The run starts with vctl preset by .ic and the oscillator on its circle. The datapath first runs the 10 divider edges of its pipeline's fill (160 oscillator periods) while gates of 1 ps keep every edge from the detectors, as the chip holds its detectors clear before release. The gates open at 131 ns, the first reference edge comes at 136.8 ns and the first divider edge that carries the word 1 ns after it. The run lasts 2.5 us.

The lock figure is the mean frequency over the last 40 reference cycles (1.7 to 2.5 us), taken from the oscillator's own phase. The weighted detector error of a cycle is the pump charge of that cycle over 95 uA, read at quiet instants 4 ns before each reference edge. The path A error is the same for detector A alone, which is the error that cancellation removes.

## 2. Presets

The loop settles with vctl at 0.8490 V. The value below 0.8486 V from the frequency law is the 120 ppm by which the oscillator model runs slow at 5 ps steps. The deck presets vctl to 0.849 V, and the first cycle then shows the 1 ns phase error alone (993 ps).

## 3. Results

The figures of the runs are listed below. CPU time is the transient analysis time that ngspice prints. The cancel row comes from `signoff sim signoff/ullfracn.toml behave --corner tt` on the pipelined datapath with the pre-run. The same bench on the unpipelined datapath of commit 184fd06, started at the first divider edge (scratch clone), gave -12.4 ppm, 0.8490 V, 1.6 mV, 96 ps, -8.0 ps and 855 ps in 198 s. The classical and sel-off rows come from the unpipelined datapath and were not run again.

| Run | Lock error | vctl | vctl p-p | Weighted error p-p | Mean | Path A p-p | CPU |
|---|---|---|---|---|---|---|---|
| cancel (bench `behave`) | -19.0 ppm | 0.8489 V | 1.5 mV | 90 ps | -11.9 ps | 854 ps | 188 s |
| classical, stopped at 2.02 us | not reached | 0.8485 V | 18.9 mV | 1009 ps | -13.3 ps | 1009 ps | 632 s |
| cancel, sel forced to 0, stopped at 0.40 us | not reached | | | | | | |

With cancellation on, the weighted error stays within about 1/8 of a period, which is the span of the MASH error at 1/16 period, while detector A alone sees the residue sweep of nearly a full period. The residue sign and alignment are therefore right in the datapath as it stands. Against classical mode the weighted error is about 10 times (20 dB) smaller. The mean error of -12 ps is the tail of the settling through R1 C1 (0.72 us), not a static offset, and it is larger than before the pipeline because the loop starts 133 ns later against the same reading window.

The classical and sel-off runs stopped with a timestep too small, so their figures come from the cycles before the stop and the sel-off run gave none. MOD_LATENCY = 1 was not run in the loop.

## 4. Time step

The bridge from the oscillator into the divider moves a divider edge by up to one time step, so the bench holds the maximum step at 5 ps. That keeps the bridge jitter under a tenth of the 52 ps cell weight at 1.2 GHz and the model's trap error near 120 ppm. Any deck in which a bridge feeds loop timing must hold its step at 5 ps or less. The reference reaches the detectors from a 1 ps pulse whose edge falls on a breakpoint, so it carries no bridge jitter.
