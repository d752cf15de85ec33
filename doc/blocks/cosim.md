# Co-simulated datapath and loop models

## 1. Design

The fractional datapath (rtl/ullfracn_datapath.sv) runs in Icarus inside ngspice through the XSPICE d_cosim model. The wrapper model/datapath_cosim.sv fixes N, F, cancel, dither, dwa and MOD_LATENCY at compile time and gives d_cosim one input vector {rst_n, div_clk, ref_clk} and one output vector. The subcircuit in model/datapath_cosim.spice bridges the analog pins into the wrapper and drives every output pin from its own kit inverter (sky130_fd_sc_hd__inv_1), so each line that reaches an analog block has a transistor edge. The wrapper inverts its outputs to give the pins their true polarity.

The compiled datapath is not shared between runs. Each deck builds datapath.vvp into its own run folder before the transient starts:

```
shell env PYTHONPATH=$ROOT/python python3 -m ullfracn.build datapath --n-int 23 --f-frac 1038090
if $shellstatus > 0
  quit
end
```

The options --classical, --no-dither, --no-dwa and --mod-latency 1 select the other settings. A word outside N.F = 12.0 to 24.0 is refused. On any failure the build prints a line starting with "Error:" and exits non-zero, so signoff voids the run instead of leaving d_cosim without a file.

## 2. Subcircuit ports

The port order of `datapath_cosim` is given below. It holds 21 inv_1 cells (42 transistors), one 3-bit adc_bridge, one d_cosim instance and one 21-bit dac_bridge.

| Order | Port | Direction | Meaning |
|---|---|---|---|
| 1 | ref | in | ref_clk, 50 MHz |
| 2 | div | in | div_clk, rising once a divider cycle |
| 3 | rst_n | in | asynchronous reset, active low |
| 4 to 8 | mod4 ... mod0 | out | divider modulus M, registered on div_clk |
| 9 to 24 | sel15 ... sel0 | out | 1 puts the cell on path B, launched on the falling edge of ref |
| 25, 26 | VDD, VSS | supply | inverter supplies |

## 3. Timing

The bridge and delay settings are listed below. Every XSPICE delay is set, because the defaults are 1 ns.

| Element | Setting |
|---|---|
| input adc_bridge | threshold vdd/2, 1 ps |
| d_cosim (Icarus, 1 ps resolution) | 150 ps output delay |
| output dac_bridge | 0 to vdd, 60 ps rise and fall |
| output driver | inv_1 into the pin load |

In the behavioural loop at tt a sel pin crossed vdd/2 between 195 and 207 ps after the falling reference edge, with 6 fF on each pin. The adc_bridge moves an input edge by up to one time step, which is harmless here since neither mod nor sel is sampled near its own launch edge. After reset mod holds the datapath's reset value (16) for the first 10 div_clk edges, while the pipeline fills, and sel is all zero until the first residue of the word reaches the DWA.

## 4. Restrictions

A deck can hold only one Icarus instance, so it holds at most one datapath_cosim. Its d_cosim instance takes irreversible=1, and any other d_cosim instance in the same deck needs another number. ngspice lowers the case of pre_ lines, so a build that must run before the circuit is read (osc.osdi) is reached by a path relative to the run folder. The file names datapath.vvp, divider.so and osc.osdi are fixed in lower case, because ngspice also lowers the case of d_cosim paths.

## 5. Oscillator model

model/osc.va is a quadrature oscillator of two integrators with amplitude control and a tanh limiter. Its frequency is

f = f0 + k1 (vctl - v0) + k2 (vctl - v0)^2

held above fmin. Its ports are vctl, out, outb, i, q, VDD and VSS. The states i and q sit on a circle of 1 V. With .ic v(i)=-1 v(q)=0 the first rising edge of out falls a quarter period after t = 0, and the exact phase is atan2(i, -q), which a deck reads with cph(-v(q) + j(v(i))). Nothing else may load i and q.

The parameters and their defaults are listed below.

| Parameter | Default | Meaning |
|---|---|---|
| f0 | 1.2 GHz | frequency at v0 |
| v0 | 0.85 V | centre of the fit |
| k1 | 360 MHz/V | linear gain |
| k2 | 0 | quadratic term, Hz/V^2 |
| fmin | 10 MHz | floor of the frequency |
| alpha | 0.05 | amplitude loop rate against the frequency |
| slope | 6 | limiter slope, gives about 34 ps 20 to 80% edges at 1.2 GHz |
| rout | 200 ohm | output resistance of out and outb |
| cvctl | 0.3 pF | ring gate load on vctl |

Under trap the model runs slow by about (2 pi f h)^2 / 12 for a step h, which is 120 ppm at 5 ps. `build_osc` compiles it with OpenVAF into osc.osdi.

The model bench uses model/osc_turns.va in its place, compiled by `build_turns` into osc_turns.osdi. Its module osc_turns takes the same law and parameters less alpha, and carries the phase in turns on an eighth port (turns) between q and VDD, from which i = sin and q = -cos are read. Under trap its frequency has no error from the step. It bounds each step so that a time point falls within lead (1e-4 turns) after every rising edge of out, where a bridge reads it, and .ic v(turns)=-0.25 puts the first rising edge a quarter period after t = 0. The same file holds pulse_pace (ports up, dn and VSS), which holds the step to step (5 ps) while its two inputs differ by more than level (10 mV).

## 6. Behavioural divider, detectors and pump

model/divider_model.sv is verilated by `build_divider` into divider.so. It takes {mod[4:0], clk} and gives {div_a, div_b}. div_a rises on the oscillator edge that ends an interval and stays high for four oscillator periods, and div_b follows one period later. The divider reads mod three oscillator edges after its own edge. With MOD_LATENCY = 0 the value registered at divider edge k sets the interval from k to k+1, and with 1 it sets the interval from k+1 to k+2. START sets the length of the first interval in oscillator edges.

model/pfdcp_behave.spice holds `pfdcp_behave ref div_a div_b sel15 ... sel0 out VDD VSS` with parameters icell (5.9375 uA), treset (250 ps) and steer (1). ref, div_a and div_b are XSPICE digital nodes. Each detector is a pair of d_dff flops cleared through a d_and of delay treset, and each of the 16 cells sources icell on UP and sinks it on DN of the path that its sel selects. steer=0 holds every cell on path A.
