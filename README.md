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
                     div_b ───────┘          │     loop filter ── vctl ──► ring, band[3:0] ──┬──► buffer ──► clk_out
   retime flop 2 ◄── retime flop 1 ◄── first 2/3 cell ◄── 2/3 chain, mod[4:0] ◄──────────────┘
   logic (ref_clk, ref_clk falling, div_clk): MASH 1-1, phase accumulator, DWA
```

## 1. Results

The figures below come from the runs named beside them. Every figure is from
the schematic (hand-written SPICE with junction areas and estimated wire
loads); nothing is drawn or extracted yet, and the model is not built. The
block figures come from `signoff sim` and `signoff run` of the named benches.

The loop bench makes two runs at its corner, as the specification allows where
the whole transistor loop would take over 30 minutes a corner (it takes about
80 CPU minutes here):

- the **settling run**, 2.5 us from the vctl preset with the divider 1 ns
  ahead: detectors, pump, bias and filter on transistors and the datapath
  co-simulated, around a behavioural oscillator and divider fitted to the
  whole transistor deck at that corner (its tuning in the band from two held
  preset runs, its delay from an oscillator edge to div_a from an alignment
  run). It gives the frequency error.
- the **transistor run**, ten reference cycles of the whole transistor deck,
  started at the settled vctl and filter state with the divider 1 ns ahead. It
  gives the divider counts, the sign of the correction and the power.

The whole transistor deck for 2.5 us is `make loop-whole` (bench loop_whole,
not in CI); it was run once at tt, outside signoff with the header and cells
that signoff writes, before the loop bench was split.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Frequency error, last 40 reference cycles, N.F 23.99, cancellation on | ≤ 100 ppm | 26.3 ppm | 50.3 ppm | 14.2 ppm | schematic, loop bench, settling run |
| The same, whole transistor loop | ≤ 100 ppm | 2.8 ppm | | | schematic, loop_whole run once (4811 CPU s) |
| Divider intervals with the wrong count, ten cycles on transistors | 0 | 0 of 9 | 0 of 9 | 0 of 9 | schematic, loop bench, transistor run |
| Change of the C1 voltage over ten cycles, divider 1 ns ahead | below 0 | -3.36 mV | -4.63 mV | -3.72 mV | schematic, loop bench, transistor run |
| Supply power of the analog loop at 1.2 GHz | ≤ 40 mW | 4.60 mW | 3.93 mW | 5.96 mW | schematic, loop bench, transistor run (logic not counted) |
| Least time from a sel edge to a detector pulse | ≥ 3 ns | 8.29 ns | 8.29 ns | 8.30 ns | schematic, loop bench, both runs |
| Devices in the whole loop deck | < 850 | 798 | 798 | 798 | loop bench |
| CPU time of the loop bench | | 991 s | 936 s | 1154 s | loop bench, all its runs, one thread |
| Lowest frequency of the band range | ≤ 0.6 GHz | 0.367 | 0.216 | 0.663 (not met) | schematic, ring bench |
| Highest frequency of the band range | ≥ 1.2 GHz | 1.699 | 1.214 | 2.618 | schematic, ring bench (estimated output loads) |
| Least overlap of adjacent bands | ≥ 10% | 45.5% | 41.3% | 65.4% | schematic, ring bench |
| Locked vctl, band | 0.6 to 1.1 V (plan) | 0.854 V, band 13 | 1.197 V, band 15 (outside) | 0.928 V, band 7 | schematic, loop bench, settling run |
| Oscillator gain at 1.1995 GHz | about 360 MHz/V | 482 MHz/V | 234 MHz/V | 507 MHz/V | schematic, loop bench, held preset runs of the whole deck |
| Divider intervals miscounted, 15-16-15 and 24-23-25 | 0 | 0 | 6 (not met) | 0 | schematic, divider_seq bench |
| Pump UP/DN mismatch over vctl 0.6 to 1.1 V | ≤ 2% | 0.18% | 0.14% | 0.13% | schematic, cp bench, nominal devices |
| Pump current at code 16 | 95 uA | 94.9 uA | 76.2 uA | 119.6 uA | schematic, cp bench |
| Weighted detector error p-p, cancellation on and off | | 96 ps and 1009 ps | | | behavioural loop (model stand-ins with the real filter), behave bench |

The tt column of the loop bench comes from `signoff sim signoff/ullfracn.toml
loop --corner tt`; the ss and ff columns, and the tt figures again, from the
CI run (`.ci/run` in a clean clone, empty HOME) of 2026-12-20, whose tt
figures equal those of the single run. The settling run at tt is plotted in
`doc/plots/lock_tt.png`, the whole-deck run in `doc/plots/lock_whole_tt.png`
and the ring's tuning curves in `doc/plots/ring_tuning_tt.png`.

At ss the loop locks in band 15 at vctl 1.197 V, 3 mV below the ring's
1.2 V control limit and above the plan's lock range of 0.6 to 1.1 V: the
whole deck's tuning there is the ring bench's curve scaled through held
points at 0.799 and 1.133 V, so the last 64 mV are an extrapolation, and the
ten transistor cycles show the right count and sign, not the frequency to
better than a few per cent. The top band at ss needs more speed; that is
corner closure, listed in `signoff/pending` (ss_top_band).

Not run yet: bandwidth, peaking, relock, jitter, cancellation gain and
fractional spur (the model), reference spur and static offset with mismatch
(the detector and pump bench), the logic bench and the OpenROAD flow. Each is
listed with its reason in `signoff/pending`, which CI prints.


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
| `signoff` | the project's sign-off: corners, rows of the specification, the pending list. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on `signoff/pending` |
| ngspice 45 with XSPICE and d_cosim | every bench and the loop |
| Icarus Verilog 13 | the datapath bench and the logic co-simulated in the loop |
| OpenVAF | the Verilog-A oscillator of the behavioural loop |
| Verilator, through ngspice's vlnggen, and g++ | the behavioural divider of the loop bench's settling run and of the behave bench |
| Python 3 with numpy, scipy, matplotlib, pytest | measurements, plots and tests |

## 4. Repository

| Folder | Contents |
|---|---|
| cells/ | one analog block a file, the reference-rate part `ullfracn_core.spice` and the analog top `ullfracn_top.spice` |
| rtl/ | the fractional datapath in SystemVerilog |
| model/ | Verilog-A oscillator, co-simulation wrapper, behavioural detectors and pump |
| benches/ | ngspice decks, one bench a file |
| python/ullfracn/ | measurements, bench scripts and plots |
| tests/ | pytest, the datapath's Icarus bench, cases and fixtures |
| signoff/ | `ullfracn.toml`, the locked limits and `pending` |
| doc/ | design review table, notes on design failures, plots |
