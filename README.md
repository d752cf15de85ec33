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

The datasheet, doc/datasheet.rst, holds the ports, registers, operating
conditions, noise budget, power, area and CPU time beside the figures below.
Every figure below is from the schematic (hand-written SPICE with junction
areas and estimated wire loads) or from the RTL, except the drawn pump, which
every bench that holds it simulates from its extracted layout (Magic's
netlist with its parallel fingers merged, every wiring capacitor kept).
Unless a row names another run, the figures come from the CI run of
2026-12-22 on commit fe2986c (`.ci/run` in a clean clone with an empty HOME,
`signoff run` of signoff/ullfracn.toml and of signoff/pump.toml, 23
minutes, SIGNOFF OPEN and SIGNOFF PASS). Rows that name commit ca1b5b3 come
from the CI run of 2026-12-22 on that commit, with the rewritten gain unit,
the pipelined datapath and the flow bench (22 minutes 33 seconds, SIGNOFF
OPEN and SIGNOFF PASS). Rows still unmet are listed with their reasons in
`signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Lowest frequency of the band range | ≤ 0.6 GHz | 0.376 | 0.275 | 0.539 | schematic, ring bench with real next stages |
| Highest frequency of the band range | ≥ 1.2 GHz | 1.694 | 1.331 | 2.229 | schematic, ring bench |
| Least overlap of adjacent bands | ≥ 10% (plan 70%) | 82.2% | 76.9% | 85.0% | schematic, ring bench |
| vctl at the opposite corner of the supply and temperature box | 0.5 to 1.2 V (project row) | 0.711 to 1.005 V | 0.626 to 0.956 V | 0.699 to 1.015 V | schematic, drift bench |
| Loop bandwidth, worst of N.F 12.0, 18.3 and 24.0 | 1.2 to 2.8 MHz | 2.347 | 2.204 | 2.610 | model bench, extracted pump |
| Peaking | ≤ 2 dB | 1.02 | 0.86 | 1.25 | model bench, extracted pump |
| Relock after the N.F step, band held | ≤ 15 us | 3.84 | 4.72 | 2.88 | model bench, extracted pump |
| Integrated jitter, 10 kHz to 25 MHz (estimate) | ≤ 12 ps | 7.40 | 7.39 | 6.95 | model bench noise budget with the ring's reference, extracted pump |
| Cancellation gain (estimate) | ≥ 6 dB | 13.05 | 10.86 | 14.52 | model bench noise budget, extracted pump |
| Fractional spur, worst word, nominal devices | ≤ -35 dBc | **-34.60** | -42.82 | **-31.21** | model bench, extracted pump; missed at tt and ff |
| Fractional spur, worst of 5 mismatch samples at tt | ≤ -35 dBc | **-27.48** (samples -27.48, -28.76, -32.41, -29.34, -35.18) | | | model bench with mismatch, extracted pump; missed |
| Reference spur, integer mode | ≤ -35 dBc | -76.46 | -72.00 | -64.78 | pfdcp bench at each corner's ring gain, extracted pump, CI run of 2026-12-24 on commit 27d902c |
| Static phase offset before trim, worst of 8 samples | ≤ 80 ps | 38.90 ps | 38.35 ps | 86.24 ps (missed) | pfdcp bench with mismatch, retime pair driving the divider inputs, pump code calibrated at the bias block's preset levels, extracted pump, CI run of 2026-12-24 on commit 27d902c |
| Static phase offset before trim, worst of 8 samples, ss devices at 1.71 V and -40 °C | ≤ 80 ps (project row) | | 57.55 ps | | same bench and run |
| Static phase offset after trim, worst of 8 samples (stretch) | ≤ 20 ps | 4.67 ps | 4.78 ps | 6.89 ps | same bench and run |
| A/B skew, detectors to pumps, nominal devices (DN, UP) | ≤ 8 ps (plan) | 0.87, 0.20 ps | 1.46, 0.22 ps | 0.32, 0.16 ps | model bench's pump decks, extracted pump |
| Least reset overlap of the detectors | | 431 ps | 590 ps | 332 ps | model bench's pump decks, extracted pump |
| Frequency error, last 40 reference cycles, N.F 23.99 | ≤ 100 ppm | 14.57 ppm | 26.23 ppm | 30.23 ppm | loop bench settling run, extracted pump |
| Divider intervals with the wrong count, ten cycles on transistors | 0 | 0 of 9 | 0 of 9 | 0 of 9 | loop bench transistor run, extracted pump |
| Change of the C1 voltage over ten cycles, divider 1 ns ahead | below 0 | -3.56 mV | -5.69 mV | -3.65 mV | loop bench transistor run, extracted pump |
| Supply power of the analog loop at 1.2 GHz | ≤ 40 mW | 4.62 mW | 3.17 mW | 5.53 mW | loop bench transistor run, extracted pump (logic not counted) |
| Model against the settling run (peak, its time, settling) | ≤ 20% | 10.32% | 10.00% | **26.09%** | model and loop bench settling run, extracted pump, CI run of 2026-12-23 on commit f5a6e3a; missed at ff |
| Locked vctl, band (N.F 23.99) | 0.6 to 1.1 V (plan) | 0.823 V, 27 | 0.949 V, 31 | 0.836 V, 18 | loop bench settling run, extracted pump |
| Least time from a sel edge to a detector pulse | ≥ 3 ns | 8.18 ns | 8.00 ns | 8.17 ns | loop bench, both runs |
| CPU time of the loop bench (stretch row at ff) | ≤ 2070 s at ff | 740 s | 646 s | 925 s | loop bench, on CI's host |
| Devices in the whole loop deck, extracted pump with merged fingers | | 866 | 866 | 866 | loop bench |
| Divider intervals miscounted, steps across the range boundary, around the top, 11 and 26 | 0 (project row) | 0 | 0 | 0 | schematic, divider_seq bench at the ring's top of each corner |
| Logic bench failures, cases | 0, ≥ 4 | 0, 37 | | | RTL in Icarus, logic bench on its own ring, pump, preset and filter runs at tt (schematic, extracted pump) and four stress sets, CI run of commit ca1b5b3 |
| Setup and hold slack of the routed logic, worst of the slow and fast library corners, div_clk at 4.8 ns | ≥ 0, ≥ 0 | 0.158 ns, 0.176 ns | | | flow bench, routed layout with OpenRCX parasitics, CI run of commit ca1b5b3 |
| Routing violations, antenna violations after routing of the logic | 0 | 0, 0 | | | flow bench |
| Cell area of the routed logic, without fill, tap and antenna cells | ≤ 50,000 µm² (plan) | 48,116 µm² | | | flow bench |
| Power of the logic at 50 MHz, slow and fast library corners | | 4.12, 5.98 mW | | | flow bench, OpenSTA with an input activity of 0.1 |
| Unknown output bits after reset | 0 | 0 | | | RTL in Icarus, logic bench reset test |
| UP/DN mismatch of the drawn pump over 0.6 to 1.1 V, all cells on A, then on B | ≤ 2% | 0.116% | 0.091% | 0.129% | extracted layout, pump bench of signoff/pump.toml |
| Area of the drawn pump, with its tap rings | | 17878 µm² | | | extracted layout, signoff/pump.toml |
| Wiring capacitance of bus A less bus B, UP and DN | | -0.0004, 0.052 fF (of 32.5 and 31.8 fF) | | | extracted layout, pump bench |

The figures of the model bench come from the ring's Verilog-A fit per band,
the verilated divider and datapath, behavioural detectors and pump built
from the model bench's own runs of the detectors and pump at pump code 16 (scaled to each
calibrated code, doc/notes/model-pump-scaling.md) and the filter's netlist;
jitter and cancellation are noise-budget estimates. The fractional spur is
the one row of the model that is missed, at tt and ff with nominal devices
and in the mismatch samples. Its causes found so far lie in the circuits:
the A/B skew of the retime pair and the detectors with mismatch (up to 46 ps
against the plan's 3 ps), the replica's UP/DN mismatch, and a move of 6.5 dB
at ff when the replica was widened that is not traced yet
(doc/notes/model-frac-spur-tt.md, doc/notes/cp-replica-offset-samples.md).
The model's agreement with the settling run is met at tt (10.32%) and ss
(10.00%) and missed at ff (26.09%), in the CI run of 2026-12-23 on commit
f5a6e3a. At ff the settling run's phase error carries a ripple of 30 to
40 ps every six reference cycles. The pump's replica loop is in a limit
cycle there (pump_replica_ring), and the model has no part for it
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
out). For that run the model's pump gives lone UP and DN pulses the
least-squares charge per ps of one more deck at the preset. In that deck the
pump drives the loop filter, each width runs three cycles, and the deck runs
beside the two runs with the pump's cell currents and skews. Benches share
no results: each run recomputes the decks its rows need in its own run
folder, so the model, pfdcp and loop benches each run their own pump decks
at a corner, and a planted fault runs every deck again (doc/notes/ci-time.md).
`make agreement RUN=FOLDER` repeats the comparison alone from a saved loop
bench run.
The whole transistor deck for 2.5 us is `make loop-whole` (bench
loop_whole, not in CI). The settling run at tt is plotted in
`doc/plots/lock_tt.png`, one near the bottom of the range (N.F 12.37, `make
loop NF=12.37`, 0.84 ppm, band 14 at 0.842 V) in
`doc/plots/lock_tt_nf12.37.png`, and the ring's tuning curves at tt, ss and
ff in `doc/plots/ring_tuning.png`.

The logic bench closes the sequencer's loops in Icarus around a
reference-cycle model of the loop whose band tables, pump current, preset
levels and filter come from the bench's own ngspice runs at tt, made in its
run folder before Icarus starts (ring at 0.5, 0.85 and 1.2 V in all 32
bands, pump at code 16, bias presets and filter admittances). The other
corners reach the logic through stress sets, the tt fits scaled by the
factors below, each cold start checked against the result that the
calibration rule states for it (doc/blocks/logic.md Section 7).

| Set | Kvco | Band spacing (log) | Offset | Preset levels scaled to |
|---|---|---|---|---|
| slow | 0.80 | 1.12 | 0.70, bounded by the bands' coverage | 1.71 V |
| fast | 1.20 | 0.88 | 1.45, bounded by the bands' coverage | 1.89 V |
| presets_low | 1 | 1 | 1 | 1.71 V |
| presets_high | 1 | 1 | 1 | 1.89 V |

Each block's shortest bench was also run at four crossings of the ranges
outside CI (`make crossings`, results in `doc/crossings.md`). The logic's
OpenROAD flow runs in CI as the flow bench, at the slow library corner
(ss, 100 °C, 1.60 V, against the specification's 125 °C, which no view of
the kit reaches) and the fast one (ff, -40 °C, 1.95 V), in 956 CPU s
(doc/blocks/logic.md Section 8). Each open item is listed with its reason in
`signoff/pending`.

The split pump is the drawn block. `make layout` runs its klayout.db script
(layout/cp.py) into build/layout/cp.gds, and `make layout-plot` draws
`doc/plots/cp_layout.png`. Its own configuration, signoff/pump.toml, checks
it with KLayout's deck and Magic's rules, matches it against cells/cp.spice
with Netgen, extracts its wiring capacitance and runs the pump bench on the
extracted netlist at tt, ss and ff. It ends SIGNOFF PASS, and a planted
layout fault (one cell's path A UP switch drawn onto the DN bus) is caught
by LVS.

Every bench of the PLL's configuration that holds the pump simulates it
extracted. `make extracted` takes Magic's netlist through `signoff extract`
and merges the parallel fingers of each device into one device with their
count as `m` and as the kit's mismatch multiplier, every wiring capacitor
kept, because the fingers alone nearly tripled the loop bench's CPU time
(doc/notes/loop-cpu-extracted-pump.md). Two changes made the drawn pump fit
for the loop. Each bus's dump PMOS is now turned off by a second inverter
after its out PMOS is on, and the detector's output stage and the pulse
inverters were widened, so every pulse reaches the bus gates with 51 to 88 ps
edges and the lone pulses of the extracted pump carry within 0.03 of the
schematic's charge per ps (doc/notes/cp-extracted-lone-pulse.md). The
replica branch is four cells wide, because its own mismatch set the offset
of the mismatch samples once the pump was extracted
(doc/notes/cp-replica-offset-samples.md). The figures of the pfdcp bench
with nominal devices moved as listed below against the schematic of the same
pump (signoff sim of 2026-12-21, pfdcp at each corner, `--schematic` for the
schematic column).

| Figure, nominal devices | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| Static offset before trim | 0.98 ps | 2.01 ps | 17.58 ps | 16.25 ps | 24.90 ps | 31.00 ps |
| Reference spur | -84.47 dBc | -69.17 dBc | -87.72 dBc | -75.11 dBc | -68.45 dBc | -62.11 dBc |
| A/B skew, DN | 0.87 ps | 0.69 ps | 1.46 ps | 1.23 ps | 0.27 ps | 0.14 ps |
| Least reset overlap | 431 ps | 410 ps | 590 ps | 563 ps | 332 ps | 314 ps |

The schematic columns were run before the replica was widened, and with that
change the extracted pump's nominal offset moved by under 0.3 ps and its
reference spur by about 1 dB. On the extracted wiring
the replica loop still rings at half the reference rate when the pump drives
the loop filter (listed as pump_replica_ring).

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
`doc/plots/lock_tt.png`. `make test` passed 604 tests in 52 s. That commit
still simulated the pump's schematic. Since the extracted pump entered,
`make loop` also draws and extracts the pump first (`make extracted`), and it
was not run again from a fresh clone. The loop bench itself ran at tt in the
CI run of commit fe2986c.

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
| OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD and Yosys with read_slang | the logic from RTL to routed layout at the slow and fast library corners, in the flow bench |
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
| flow/ | the logic's OpenROAD-flow-scripts configuration, its constraints and its corner report |
| python/ullfracn/ | measurements, bench scripts and plots |
| tests/ | pytest, the Icarus benches of the datapath and the logic, cases, and the planted faults |
| signoff/ | `ullfracn.toml` (the PLL) and `pump.toml` (the drawn pump), their locked limits and `pending` |
| doc/ | block pages, design review table, notes on design failures, plots |
