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
areas and estimated wire loads) or from the RTL; nothing is drawn or
extracted yet. Unless a row names another run, the figures come from the CI
run of 2026-12-20 (`.ci/run` in a clean clone with an empty HOME, `signoff
run signoff/ullfracn.toml`). Rows still unmet or not yet measured are listed
with their reasons in `signoff/pending`, which CI prints.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Lowest frequency of the band range | ≤ 0.6 GHz | 0.372 | 0.276 | 0.524 | schematic, ring bench, real next stages |
| Highest frequency of the band range | ≥ 1.2 GHz | 1.661 | 1.304 | 2.183 | schematic, ring bench |
| Least overlap of adjacent bands | ≥ 10% (plan 70%) | 75.3% | 68.4% | 85.7% | schematic, ring bench |
| Lock vctl of 0.6 GHz, band | 0.6 to 1.1 V (plan) | 0.845 V, 13 | 0.891 V, 20 | 0.852 V, 0 | schematic, ring bench |
| Lock vctl of 1.2 GHz, band | 0.6 to 1.1 V (plan) | 0.914 V, 28 | 0.953 V, 31 | 0.840 V, 23 | schematic, ring bench |
| vctl at the opposite corner of the supply and temperature box | 0.5 to 1.2 V (project row) | 0.717 to 1.009 V | 0.657 to 0.993 V | 0.708 to 1.033 V | schematic, drift bench, signoff sim of each corner |
| Ring movement at a fixed band and vctl over that box | ≤ 7% (plan) | 4.9% | 5.8% | 6.6% | schematic, drift bench, signoff sim of each corner |
| Reference spur, integer mode | ≤ -35 dBc | -72.7 | -90.2 | -67.6 | schematic, pfdcp bench: tt from signoff sim with the current ring's gain (531 MHz/V, 1183 CPU s); ss and ff from signoff sim with the previous ring's gain, as the CI run's bench lacked the spine buffer of the ring's loads (since mended) |
| Static phase offset before trim, worst of 8 samples | ≤ 80 ps | 57.9 ps | 46.5 ps | 79.9 ps | schematic, pfdcp bench with mismatch |
| Static phase offset after trim, worst of 8 samples (stretch) | ≤ 20 ps | 10.2 ps | 7.3 ps | 9.1 ps | schematic, pfdcp bench with mismatch |
| A/B skew, detectors to pumps, nominal devices | ≤ 8 ps (plan) | 0.67 ps | 1.36 ps | 0.18 ps | schematic, pfdcp bench |
| Least reset overlap of the detectors | | 339 ps | 475 ps | 255 ps | schematic, pfdcp bench |
| Frequency error, last 40 reference cycles, N.F 23.99, cancellation on | ≤ 100 ppm | 7.7 ppm | 28.8 ppm | 4.2 ppm | schematic, loop bench, settling runs of the CI run, read with the bench's own measurement (lock.frequency_error_ppm) from their waveforms while the bench's transistor runs were still going; earlier signoff sim runs gave 33.1 ppm at tt and 32.5 ppm at ss |
| The same at N.F 12.37 | ≤ 100 ppm | 0.84 ppm | | | schematic, loop bench, settling run, make loop NF=12.37 |
| Divider intervals with the wrong count, ten cycles on transistors | 0 | 0 of 9 | 0 of 9 | not run | schematic, loop bench, transistor run |
| Change of the C1 voltage over ten cycles, divider 1 ns ahead | below 0 | -3.28 mV | -6.07 mV | not run | schematic, loop bench, transistor run |
| Supply power of the analog loop at 1.2 GHz | ≤ 40 mW | 4.26 mW | 3.13 mW | not run | schematic, loop bench, transistor run (logic not counted) |
| Locked vctl, band (N.F 23.99) | 0.6 to 1.1 V (plan) | 0.915 V, 28 | 1.007 V, 31 | 0.838 V | schematic, loop bench, settling run (ff from the CI run's waveforms) |
| Least time from a sel edge to a detector pulse | ≥ 3 ns | 8.26 ns | 7.92 ns | not run | schematic, loop bench, both runs |
| Devices in the whole loop deck | < 850 | 807 | 807 | 807 | loop bench |
| Divider intervals miscounted, steps across the range boundary, around the top, 11 and 26 | 0 (project row) | 0 of 35 | 0 of 36 | 0 of 35 | schematic, divider_seq bench at the ring's top of each corner, signoff sim |
| Logic bench failures, cases | 0, ≥ 4 | 0, 29 | | | RTL in Icarus, logic bench on the ring bench's fits at tt, ss and ff, signoff sim |
| Unknown output bits after reset | 0 | 0 | | | RTL in Icarus, logic bench reset test |
| Bandwidth, peaking, relock, jitter, cancellation, fractional spur | | not in the sign-off run | | | model bench (make model-run), see below |

The model bench (python/ullfracn/model.py: the ring's Verilog-A fit per band
and corner, verilated divider and datapath, behavioural detectors and pump
from the pfdcp bench's block figures, the real filter, and the noise budget)
is built but kept out of the sign-off run, because a corner run had not
finished after 40 minutes in CI. Its figures so far are from `signoff sim`
runs on the previous ring with stand-in pump figures: bandwidth 2.50 and
1.62 MHz and peaking 0.99 and 1.00 dB at tt and ss, relock 3.68 and 4.64 us,
jitter 13.03 and 12.64 ps (over the 12 ps limit, an estimate), cancellation
9.6 and 6.9 dB, and a fractional spur of -43.9 and -44.3 dBc. They are
listed, with the row each belongs to, in `signoff/pending`.

The loop bench makes the two runs that the specification allows where the
whole transistor loop would take over 30 minutes a corner:

- the **settling run**, 2.5 us from the vctl preset with the divider 1 ns
  ahead: detectors, pump, bias and filter on transistors and the datapath
  co-simulated in the shared state, around a behavioural oscillator and
  divider fitted to the whole transistor deck at that corner (its tuning in
  the band from two held preset runs, its delay from an oscillator edge to
  div_a from an alignment run). It gives the frequency error.
- the **transistor run**, ten reference cycles of the whole transistor deck,
  started at the settled vctl and filter state with the divider 1 ns ahead.
  It gives the divider counts, the sign of the correction and the power.

With --model (bench loop_model, `make loop-model`) the loop bench also runs
the model from the settling run's start and prints model_error_pct; that
bench is kept out of the sign-off run with the model. The whole transistor deck for 2.5 us is `make loop-whole`
(bench loop_whole, not in CI). The settling run at tt is plotted in
`doc/plots/lock_tt.png`, one near the bottom of the range (N.F 12.37, `make
loop NF=12.37`, 0.84 ppm, band 14 at 0.842 V) in
`doc/plots/lock_tt_nf12.37.png`, and the ring's tuning curves at tt, ss and
ff in `doc/plots/ring_tuning.png`.

Not run yet: the OpenROAD flow of the logic, the drawn pump, the crossings of
the ranges (`make crossings`), and the model in the sign-off run. Each is
listed with its reason in `signoff/pending`.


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

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## 3. Tools

The project needs the tools below. `.ci/setup` installs the Python packages
and checks that the rest are on PATH.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: corners, rows of the specification, the pending list. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim | every bench and the loop |
| Icarus Verilog 13 | the datapath and logic benches, the reset test, and the logic co-simulated in the loop |
| OpenVAF | the Verilog-A oscillator of the behavioural loop |
| Verilator, through ngspice's vlnggen, and g++ | the behavioural divider of the loop bench's settling run, the model's divider and datapath, and the logic's lint |
| Python 3 with numpy, scipy, matplotlib, pytest | measurements, plots and tests |

## 4. Repository

| Folder | Contents |
|---|---|
| cells/ | one analog block a file, the retime pair `ullfracn_edge.spice`, the reference-rate part `ullfracn_core.spice` and the analog top `ullfracn_top.spice` |
| rtl/ | the logic top `ullfracn_ctrl.sv` and its modules, and the fractional datapath, in SystemVerilog |
| model/ | Verilog-A oscillator, co-simulation wrappers, verilated divider and datapath, behavioural detectors and pump |
| benches/ | ngspice decks, one bench a file |
| python/ullfracn/ | measurements, bench scripts and plots |
| tests/ | pytest, the Icarus benches of the datapath and the logic, cases, and the planted faults |
| signoff/ | `ullfracn.toml`, the locked limits and `pending` |
| doc/ | block pages, design review table, notes on design failures, plots |
