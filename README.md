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

RESULTS_TABLE

## 2. Quick start

On a fresh machine of this kind (Debian with the SKY130 PDK under `$PDK_ROOT`,
ngspice, Icarus Verilog, OpenVAF and `signoff` on PATH), two commands install
the Python packages and run the work. The first runs the main job, the whole
transistor loop at the typical corner: it prints its lock figures and writes
`doc/plots/lock_tt.png`. The second passes the tests.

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
| Python 3 with numpy, scipy, matplotlib, pytest | measurements, plots and tests |

## 4. Repository

| Folder | Contents |
|---|---|
| cells/ | one analog block a file, and the analog top `ullfracn_top.spice` |
| rtl/ | the fractional datapath in SystemVerilog |
| model/ | Verilog-A oscillator, co-simulation wrapper, behavioural detectors and pump |
| benches/ | ngspice decks, one bench a file |
| python/ullfracn/ | measurements, bench scripts and plots |
| tests/ | pytest, the datapath's Icarus bench, cases and fixtures |
| signoff/ | `ullfracn.toml`, the locked limits and `pending` |
| doc/ | design review table, notes on design failures, plots |
