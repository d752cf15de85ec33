# ullfracn

ullfracn is a fractional-N charge-pump PLL on SKY130 that makes 0.6 to 1.2 GHz
from a 50 MHz reference, at 1.8 V ±5% from -40 to 125 °C. It clocks the PHY of a
wide stacked-memory interface. The delta-sigma quantization noise of the
fractional divider is removed by a PFD/DAC: a second phase detector compares the
reference with the divider edge retimed one oscillator period later, and sixteen
unary pump cells are split between the two detectors by the phase
accumulator's residue, so the charge of each reference cycle does not depend on
the fractional phase.

```
 ref ─────────┬──────────────► PFD A ──► pump path A ─┐  (16 - r cells)
              └──────────────► PFD B ──► pump path B ─┤  (r cells, sel[15:0] from DWA)
                     div_a ──────┘▲          ▲ bias   ▼
                     div_b ───────┘          │     loop filter ── vctl ──► ring, band[4:0] ──┬──► buffer ──► clk_out
   retime flop 2 ◄── retime flop 1 ◄── first 2/3 cell ◄── 2/3 chain, mod[4:0] ◄──────────────┘
                                                          ring reference (ringref) ──► ring current
   logic (ref_clk, ref_clk falling, div_clk): registers, sequencer, band search, gain
          calibration, lock detect, watchdog, MASH 1-1, phase accumulator, DWA, detector clears
```

## 1. Results

Every figure below is from the schematic (hand-written SPICE with junction
areas and estimated wire loads) or from the RTL, except the rows of the
drawn pump, which come from its extracted layout. The pump's schematic, which
the PLL's benches still simulate, has no wire estimate since it was drawn.
Unless a row names another run, the figures come from the CI run of
2026-12-21 on commit e99ac97 (`.ci/run` in a clean clone with an empty HOME,
`signoff run` of signoff/ullfracn.toml and of signoff/pump.toml, 41
minutes). Rows still unmet are listed with their reasons in
`signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Lowest frequency of the band range | ≤ 0.6 GHz | 0.372 | 0.277 | 0.524 | schematic, ring bench with real next stages |
| Highest frequency of the band range | ≥ 1.2 GHz | 1.660 | 1.305 | 2.183 | schematic, ring bench |
| Least overlap of adjacent bands | ≥ 10% (plan 70%) | 75.1% | 68.3% | 85.5% | schematic, ring bench |
| Lock vctl of 0.6 GHz, band | 0.6 to 1.1 V (plan) | 0.843 V, 13 | 0.889 V, 20 | 0.850 V, 0 | schematic, ring bench |
| Lock vctl of 1.2 GHz, band | 0.6 to 1.1 V (plan) | 0.913 V, 28 | 0.956 V, 31 | 0.839 V, 23 | schematic, ring bench |
| vctl at the opposite corner of the supply and temperature box | 0.5 to 1.2 V (project row) | 0.712 to 1.005 V | 0.659 to 0.993 V | 0.706 to 1.029 V | schematic, drift bench |
| Ring movement at a fixed band and vctl over that box | ≤ 7% (plan) | 4.7% | 5.8% | 6.5% | schematic, drift bench |
| Loop bandwidth, worst of N.F 12.0, 18.3 and 24.0 | 1.2 to 2.8 MHz | 2.334 | 2.157 | 2.432 | model bench |
| Peaking | ≤ 2 dB | 1.04 | 0.86 | 1.23 | model bench |
| Relock after the N.F step, band held | ≤ 15 us | 3.68 | 4.64 | 2.88 | model bench |
| Integrated jitter, 10 kHz to 25 MHz (estimate) | ≤ 12 ps | 7.44 | 7.57 | 6.90 | model bench noise budget |
| Cancellation gain (estimate) | ≥ 6 dB | 12.56 | 10.81 | 14.58 | model bench noise budget |
| Fractional spur, worst word, nominal devices | ≤ -35 dBc | **-33.0** | -38.6 | -42.9 | model bench; missed at tt |
| Fractional spur, worst of 5 mismatch samples at tt | ≤ -35 dBc | **-21.5** (samples -30.4, -21.5, -33.0, -25.8, -28.3) | | | model bench with mismatch; missed |
| Reference spur, integer mode | ≤ -35 dBc | -69.4 | -75.9 | -62.7 | schematic, pfdcp bench at each corner's ring gain |
| Static phase offset before trim, worst of 8 samples | ≤ 80 ps | 38.1 ps | 73.6 ps | 63.3 ps | schematic, pfdcp bench with mismatch |
| Static phase offset after trim, worst of 8 samples (stretch) | ≤ 20 ps | 14.4 ps | 3.9 ps | 5.1 ps | schematic, pfdcp bench with mismatch |
| A/B skew, detectors to pumps, nominal devices (DN, UP) | ≤ 8 ps (plan) | 0.75, -0.00 ps | 1.29, -0.03 ps | 0.06, -0.00 ps | schematic, pfdcp bench |
| Least reset overlap of the detectors | | 349 ps | 488 ps | 263 ps | schematic, pfdcp bench |
| Frequency error, last 40 reference cycles, N.F 23.99 | ≤ 100 ppm | 0.39 ppm | 17.8 ppm | 0.53 ppm | schematic, loop bench settling run |
| The same at N.F 12.37 | ≤ 100 ppm | 0.84 ppm | | | schematic, loop bench settling run, make loop NF=12.37, 2026-12-20 |
| Divider intervals with the wrong count, ten cycles on transistors | 0 | 0 of 9 | 0 of 9 | 0 of 9 | schematic, loop bench transistor run |
| Change of the C1 voltage over ten cycles, divider 1 ns ahead | below 0 | -3.40 mV | -6.26 mV | -3.36 mV | schematic, loop bench transistor run |
| Supply power of the analog loop at 1.2 GHz | ≤ 40 mW | 4.63 mW | 3.33 mW | 5.51 mW | schematic, loop bench transistor run (logic not counted) |
| Model against the settling run (peak, its time, settling) | ≤ 20% | 11.24% | **25.0%** | **57.14%** | model and loop bench settling run; missed |
| Locked vctl, band (N.F 23.99) | 0.6 to 1.1 V (plan) | 0.914 V, 28 | 1.007 V, 31 | 0.836 V, 23 | loop bench settling run |
| Least time from a sel edge to a detector pulse | ≥ 3 ns | 8.26 ns | 7.94 ns | 8.27 ns | loop bench, both runs |
| Devices in the whole loop deck | < 850 | 810 | 810 | 810 | loop bench |
| Divider intervals miscounted, steps across the range boundary, around the top, 11 and 26 | 0 (project row) | 0 | 0 | 0 | schematic, divider_seq bench at the ring's top of each corner |
| Logic bench failures, cases | 0, ≥ 4 | 0, 29 | | | RTL in Icarus, logic bench on the ring bench's fits at tt, ss and ff |
| Unknown output bits after reset | 0 | 0 | | | RTL in Icarus, logic bench reset test |
| UP/DN mismatch of the drawn pump over 0.6 to 1.1 V, all cells on A, then on B | ≤ 2% | 0.116% | 0.100% | 0.129% | extracted layout, pump bench of signoff/pump.toml |
| Area of the drawn pump, with its tap rings | | 15462 µm² | | | extracted layout, signoff/pump.toml |
| Wiring capacitance of bus A less bus B, UP and DN | | -0.010, -0.054 fF (of 31.6 and 31.0 fF) | | | extracted layout, pump bench |

The figures of the model bench come from the ring's Verilog-A fit per band,
the verilated divider and datapath, behavioural detectors and pump built
from the pfdcp bench's block figures at pump code 16 (scaled to each
calibrated code, doc/notes/model-pump-scaling.md) and the filter's netlist;
jitter and cancellation are noise-budget estimates. The fractional spur is
the one row of the model that is missed. Its causes lie in the circuits:
the pump's lone DN pulses carry about 4% less charge per ps than its lone UP
pulses, the replica adds up to 8% of UP/DN mismatch in the samples, and the
retime pair and detectors give up to 46 ps of A/B skew with mismatch against
the plan's 8 ps (doc/notes/model-frac-spur-tt.md). The model's agreement
with the settling run is missed at ss on the time of the peak, because the
loop's overshoot holds within a few ps of its peak over several reference
cycles, and at ff on the time to settle within 10% of the first error (0.12
against 0.28 us), which the loop's tail crosses only just
(doc/notes/model-agreement.md).

The loop bench makes the two runs that the specification allows where the
whole transistor loop would take over 30 minutes a corner:

- the **settling run**, 2.5 us from the vctl preset with the divider 1 ns
  ahead: detectors, pump, bias and filter on transistors and the datapath
  co-simulated in the shared state, around a behavioural oscillator and
  divider fitted to the whole transistor deck at that corner (its tuning in
  the band from two held preset runs, its delay from an oscillator edge to
  div_a from the one at 0.85 V). It gives the frequency error.
- the **transistor run**, ten reference cycles of the whole transistor deck,
  started at the lock vctl of the deck's tuning law (the vctl preset) with
  the divider 1 ns ahead, as the settling run starts. A short alignment run
  places the first divider edge. It gives the divider counts, the sign of
  the correction and the power.

The two runs go side by side. The loop bench then runs the model from the
settling run's start and prints model_error_pct (`--no-model` leaves it
out). For that run the model's pump follows UP and DN charge curves of lone
pulses into the loop filter, from one more deck at the preset. `make
agreement RUN=FOLDER` repeats the comparison alone from a saved loop bench
run.
The whole transistor deck for 2.5 us is `make loop-whole` (bench
loop_whole, not in CI). The settling run at tt is plotted in
`doc/plots/lock_tt.png`, one near the bottom of the range (N.F 12.37, `make
loop NF=12.37`, 0.84 ppm, band 14 at 0.842 V) in
`doc/plots/lock_tt_nf12.37.png`, and the ring's tuning curves at tt, ss and
ff in `doc/plots/ring_tuning.png`.

Each block's shortest bench was also run at four crossings of the ranges
outside CI (`make crossings`, results in `doc/crossings.md`). Not built yet:
the OpenROAD flow of the logic. Each open item is listed with its reason in
`signoff/pending`.

The split pump is the drawn block. `make layout` runs its klayout.db script
(layout/cp.py) into build/layout/cp.gds, and `make layout-plot` draws
`doc/plots/cp_layout.png`. Its own configuration, signoff/pump.toml, checks
it with KLayout's deck and Magic's rules, matches it against cells/cp.spice
with Netgen, extracts its wiring capacitance and runs the pump bench on the
extracted netlist at tt, ss and ff; it ends SIGNOFF PASS. A planted layout
fault (one cell's path A UP switch drawn onto the DN bus) is caught by LVS.
The pump's estimated wire loads are gone from its schematic, since the
extraction takes their place, but the PLL's configuration does not take the
extracted pump yet, so its benches still simulate the pump's schematic. With
the extracted pump the pfdcp bench's offset, reference spur and A/B skew
moved little once the pulse inverters stood beside the bus gates and the A
and B pulse wiring was made equal (doc/notes/cp-extracted-pulse-wiring.md,
and the pump's block page for every corner). Its lone pulses, however, carry
up to 37% more charge per ps at short widths, which took the model's
fractional spur to -21.4 dBc, and its fingers take the loop deck over its
device budget (doc/notes/cp-extracted-lone-pulse.md). That step is listed on
`signoff/pending`.

## 2. Quick start

On a fresh machine of this kind (Debian with the SKY130 PDK under `$PDK_ROOT`,
ngspice, Icarus Verilog, Verilator, OpenVAF and `signoff` on PATH), two commands install
the Python packages and run the work. The first runs the main job, the loop bench at
the typical corner (settling run and ten cycles of the whole transistor loop):
it prints its lock figures and writes `doc/plots/lock_tt.png`. The second passes the tests.

```
make loop
make test
```

Both were run on 2026-12-21 in a fresh clone of commit 8735609 with an empty
HOME, and both exited 0. `make loop` took 20 minutes (2095 CPU s at a load of
about 4), printed lock_ppm 0.394 with no miscounted divider interval, 4.63 mW
and a model error of 11.24% (schematic, loop bench at tt), and wrote
`doc/plots/lock_tt.png`. `make test` passed 604 tests in 52 s.

`make signoff` runs the whole sign-off of both configurations, as CI does (`.ci/run`).

## 3. Tools

The project needs the tools below. `.ci/setup` installs the Python packages
and checks that the rest are on PATH.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: corners, rows of the specification, the pending list. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim | every bench and the loop |
| Magic and Netgen, run by `signoff` | DRC, LVS and extraction of the drawn pump |
| Icarus Verilog 13 | the datapath and logic benches, the reset test, and the logic co-simulated in the loop |
| OpenVAF | the Verilog-A oscillator of the behavioural loop |
| Verilator, through ngspice's vlnggen, and g++ | the behavioural divider of the loop bench's settling run, the model's divider and datapath, and the logic's lint |
| Python 3 with numpy, scipy, matplotlib, pytest | measurements, plots and tests |
| KLayout's Python module (klayout 0.30) | the pump's layout script, its picture and the layout test; `make layout` runs it in `$PYTHON_EXE`, by default the Python of the tests |

## 4. Repository

| Folder | Contents |
|---|---|
| cells/ | one analog block a file, the retime pair `ullfracn_edge.spice`, the reference-rate part `ullfracn_core.spice` and the analog top `ullfracn_top.spice` |
| rtl/ | the logic top `ullfracn_ctrl.sv` and its modules, and the fractional datapath, in SystemVerilog |
| model/ | Verilog-A oscillator, co-simulation wrappers, verilated divider and datapath, behavioural detectors and pump |
| benches/ | ngspice decks, one bench a file |
| layout/ | the klayout.db script of the drawn pump |
| python/ullfracn/ | measurements, bench scripts and plots |
| tests/ | pytest, the Icarus benches of the datapath and the logic, cases, and the planted faults |
| signoff/ | `ullfracn.toml` (the PLL) and `pump.toml` (the drawn pump), their locked limits and `pending` |
| doc/ | block pages, design review table, notes on design failures, plots |
