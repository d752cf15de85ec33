=====================================================
ullfracn: 0.6 to 1.2 GHz fractional-N PLL on SKY130
=====================================================

1. Description
==============

ullfracn is a charge-pump fractional-N PLL for the PHY clock of a wide
stacked-memory interface. It makes 0.6 to 1.2 GHz from a 50 MHz reference at
1.8 V ±5% from -40 to 125 °C. The quantization noise of the second-order
MASH 1-1 is cancelled by a PFD/DAC: a second phase detector compares the
reference with the divider edge retimed one oscillator period later, and the
16 unary pump cells are split between the two detectors by the phase
accumulator's residue, rotated by data-weighted averaging.

The oscillator is a three-stage current-starved ring with a 5-bit MIM band
bank, regulated from its own reference. The divider is a TSPC 2/3 chain for
moduli 8 to 31. The loop filter is a passive third-order network of the
kit's poly resistors and MIM capacitors. The control logic is one
SystemVerilog block, ullfracn_ctrl, clocked by the reference and the divider
output. The split charge pump is the drawn block.

The block diagram is shown below.

.. code-block:: text

    ref ─────────┬──────────────► PFD A ──► pump path A ─┐  (16 - r cells)
                 └──────────────► PFD B ──► pump path B ─┤  (r cells, sel[15:0])
                        div_a ──────┘▲          ▲ bias   ▼
                        div_b ───────┘          │     loop filter ── vctl ──► ring, band[4:0] ──┬──► buffer ──► clk_out
      retime flop 2 ◄── retime flop 1 ◄── first 2/3 cell ◄── 2/3 chain, mod[4:0] ◄──────────────┘
      logic (ref_clk, ref_clk falling, div_clk): registers, sequencer, band search, gain
             calibration, lock detect, watchdog, MASH 1-1, phase accumulator, DWA, detector clears

2. Ports
========

The analog top, ullfracn_top (cells/ullfracn_top.spice), has the ports below.

============================  =========  ==============================================
Port                          Direction  Function
============================  =========  ==============================================
ref                           in         50 MHz reference, CMOS levels
band[4:0]                     in         ring band, 0 slowest
pump[4:0]                     in         pump code, Icp = 95 µA × (pump + 16)/32
trim[4:0]                     in         pump offset trim, 16 is no trim
preset[1:0]                   in         0 off, 1 holds vctl at 0.5 V, 2 at 0.85 V, 3 at 1.2 V
pd                            in         power-down of the pump and bias block. The ring is not stopped while pd is high, so div_clk and clk_out keep toggling
clr_a, clr_b                  in         detector A and B held clear while high
mod[4:0]                      in         divider modulus, 8 to 31
sel[15:0]                     in         cell steering, low puts a cell on path A
div_clk                       out        divider output, to the logic
clk_out                       out        PHY clock with 45 to 55% duty, drives the spine's clkbuf_16 and 300 fF
vctl                          out        control voltage, for test
VDD, VSS                      supply     1.8 V and ground
============================  =========  ==============================================

The logic, ullfracn_ctrl (rtl/ullfracn_ctrl.sv), has the ports below.

============================  =========  ================  ==================================
Port                          Direction  Clock             Function
============================  =========  ================  ==================================
ref_clk, div_clk              in                           reference and divider output
rst_n                         in         asynchronous      reset, active low
reg_addr[3:0], reg_wdata      in         ref_clk           register write on the rising edge
[23:0], reg_we
reg_rdata[23:0]               out        ref_clk           read data, one cycle after reg_addr
band, pump, trim, preset, pd  out        ref_clk           static analog controls
clr_a, clr_b, sel[15:0]       out        ref_clk falling   detector clears and cell steering
mod[4:0]                      out        div_clk           divider modulus
locked, lost_lock, cal_fail   out        ref_clk           status
============================  =========  ================  ==================================

3. Register map
===============

The registers are written on the rising edge of ref_clk. N and F are
shadows, and only a LOAD acts on them, so they may be written in either
order.

=========  ========  ======  ========  ==========================================================
Address    Name      Bits    Reset     Function
=========  ========  ======  ========  ==========================================================
0x0        CTRL      0       0         enable: the sequencer runs and pd is low
..                   1       1         cancel: PFD/DAC cancellation, taken at LOAD
..                   2       1         dither: LFSR dither of the MASH, taken at LOAD
..                   3       1         DWA rotation of the cells, taken at LOAD
..                   4       0         manual band: BAND is used and band search is skipped
..                   5       1         gain calibration: pump code from the fit, else the table
..                   6       0         LOAD: writing 1 checks and loads N and F, reads 0
0x1        N         4:0     20        integer part
0x2        F         19:0    0         fractional part, steps of 2^-20
0x3        BAND      4:0     0         write: manual band; read: band in use
0x4        TRIM      4:0     16        pump offset trim
0x5        STATUS    0       0         refused pair, sticky
..                   1       0         pump code clamped at 0 or 31, sticky
..                   2       0         cal_fail, sticky
..                   3       0         lost_lock, sticky
..                   4       0         locked, read only, from synchronised flags
..                   8:5     0         sequencer state, read only
..                   9       0         reference lost, sticky
0x6        PUMP      4:0     16        pump code in use, read only
0x8-0xB    TABLE     19:0    0x084210  pump table, four 5-bit entries a word, indexed by band[4:1]
=========  ========  ======  ========  ==========================================================

Sticky bits are cleared by writing 1 to them. A pair outside 12.0 to 24.0 is
refused at LOAD, STATUS bit 0 is set and the old word stays. An accepted pair
is handed to the divider domain at one divider edge, and reaches mod 10
divider edges later through the pipelined datapath. locked keeps its value
while the band test runs on the new word, about 2.3 µs, unless the lock
detector sees a slip first, so software waits for band search or for a
fresh lock before it reads locked after a LOAD.

After enable the sequencer powers up with vctl held at 0.85 V, searches the
band by counting divider edges over 256 reference cycles, calibrates the
pump code from counts over 1024 cycles at 0.5, 0.85 and 1.2 V, releases the
loop on path A, shares the cells between the detectors once the first lock
window passes, and declares lock after two windows of 1024 cycles within ±1
count. A lost reference is seen by a watchdog on div_clk, which clears
locked, sets lost_lock and holds vctl at 0.85 V, and sets the sticky STATUS
bit 9 once the reference is back.

The pump code is computed in integer steps: the word ratio from the words'
top 15 bits in half counts, the fit's span normalised to 10 bits, a divisor
of 11 bits, and the law's 0.21 taken as 215/1024. Against the exact rational
rule, the unrounded pump + 16 lies within 0.027 code steps (0.073% of gain)
at calibration and within 0.081 code steps (0.175% of gain) after an
in-band LOAD. The code equals the exact rule's in 53,729 of 53,984
calibrations and in 99.2% of all 970,720 cases, and where it differs it is
one step away (2.1 to 6.25% of gain), only where the exact quotient lies
within 0.081 steps of a half. The cases cover the committed ring tables at
tt, ss and ff and the logic bench's four stress sets, every word from 12.0
to 24.0 in steps of 0.05, every table entry and every in-band LOAD within
12% in 1% steps (`python -m ullfracn.calaccuracy`, run from the RTL's
integer rule in calrule.py). The logic matches that rule bit for bit on the
500 vectors of its testbench.

4. Operating conditions
=======================

The IP is specified over the conditions below. The three corners of every
row are tt (1.8 V, 27 °C, typical resistors and capacitors), ss (1.71 V,
125 °C, high) and ff (1.89 V, -40 °C, low).

=================================  ==================  ==========================
Parameter                          Range               Note
=================================  ==================  ==========================
Supply VDD                         1.71 to 1.89 V      one supply for every block
Temperature                        -40 to 125 °C
Reference                          50 MHz              CMOS levels
Output                             0.6 to 1.2 GHz      N.F from 12.0 to 24.0
Frequency step                     47.7 Hz             F of 20 bits
=================================  ==================  ==========================

5. Results
==========

Every figure below comes from the CI run of 2026-12-22 on commit fe2986c
(`.ci/run` in a clean clone with an empty HOME, 23 minutes, SIGNOFF OPEN for
signoff/ullfracn.toml and SIGNOFF PASS for signoff/pump.toml), unless its
row names another run. The source column says whether a figure comes from
the model, from the schematic (hand-written SPICE with junction areas and
estimated wire loads), from the extracted layout of the drawn pump (Magic's
netlist with its parallel fingers merged and every wiring capacitor kept,
in every bench that holds the pump), or from the RTL. Jitter and the
cancellation gain are noise-budget estimates. Bold figures miss their limit
and stand on signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - Lowest frequency of the band range
     - ≤ 0.6 GHz
     - 0.376
     - 0.275
     - 0.539
     - schematic, ring bench
   * - Highest frequency of the band range
     - ≥ 1.2 GHz
     - 1.694
     - 1.331
     - 2.229
     - schematic, ring bench
   * - Least overlap of adjacent bands
     - ≥ 10%
     - 82.2%
     - 76.9%
     - 85.0%
     - schematic, ring bench
   * - Closed-loop bandwidth, worst word
     - 1.2 to 2.8 MHz
     - 2.347
     - 2.204
     - 2.610
     - model, extracted pump
   * - Peaking
     - ≤ 2 dB
     - 1.02
     - 0.86
     - 1.25
     - model, extracted pump
   * - Relock after an N.F step in band
     - ≤ 15 µs
     - 3.84
     - 4.72
     - 2.88
     - model, extracted pump
   * - Integrated jitter, 10 kHz to 25 MHz (estimate)
     - ≤ 12 ps
     - 7.40
     - 7.39
     - 6.95
     - model noise budget, extracted pump
   * - Cancellation gain (estimate)
     - ≥ 6 dB
     - 13.05
     - 10.86
     - 14.52
     - model noise budget, extracted pump
   * - Fractional spur, nominal devices
     - ≤ -35 dBc
     - **-34.60**
     - -42.82
     - **-31.21**
     - model, extracted pump
   * - Fractional spur, worst of 5 mismatch samples
     - ≤ -35 dBc
     - **-27.48**
     -
     -
     - model with mismatch at tt, extracted pump
   * - Reference spur, integer mode
     - ≤ -35 dBc
     - -76.46
     - -72.00
     - -64.78
     - extracted pump, pfdcp bench, CI run of 2026-12-24 on commit 27d902c
   * - Static phase offset before trim, worst of 8 samples
     - ≤ 80 ps
     - 38.90
     - 38.35
     - 86.24 (missed)
     - extracted pump, pfdcp bench with mismatch, retime pair driving the
       divider inputs, pump code calibrated at the bias block's preset
       levels, CI run of 2026-12-24 on commit 27d902c
   * - Static phase offset after trim, worst of 8 samples (stretch)
     - ≤ 20 ps
     - 4.67
     - 4.78
     - 6.89
     - extracted pump, pfdcp bench with mismatch, same run
   * - Frequency error, last 40 cycles, N.F 23.99
     - ≤ 100 ppm
     - 14.57 ppm
     - 26.23 ppm
     - 30.23 ppm
     - loop bench settling run, extracted pump
   * - Model against transistors, phase step
     - ≤ 20%
     - 10.32%
     - 10.00%
     - **26.09%**
     - model and loop bench settling run, extracted pump, CI run of
       2026-12-23 on commit f5a6e3a
   * - Supply power of the analog loop at 1.2 GHz
     - ≤ 40 mW
     - 4.62
     - 3.17
     - 5.53
     - loop bench transistor run, extracted pump
   * - UP/DN mismatch of the drawn pump, 0.6 to 1.1 V
     - ≤ 2%
     - 0.116%
     - 0.091%
     - 0.129%
     - extracted layout, pump bench of signoff/pump.toml
   * - Logic bench failures, cases
     - 0, ≥ 4
     - 0, 37
     -
     -
     - RTL in Icarus, on the bench's own ring, pump, preset and filter runs
       at tt (schematic, extracted pump) and four stress sets
   * - Unknown output bits after reset
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - Setup and hold slack of the routed logic, routing violations
     - ≥ 0, ≥ 0, 0
     - 0.158 ns, 0.176 ns, 0
     -
     -
     - flow bench, routed layout with OpenRCX parasitics, worst of the slow
       and fast library corners, div_clk at 4.8 ns

The project's own rows are listed below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 28

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source and bench
   * - vctl at the opposite corner of the supply and temperature box
     - 0.5 to 1.2 V
     - 0.711 to 1.005
     - 0.626 to 0.956
     - 0.699 to 1.015
     - schematic, drift bench
   * - Divider intervals miscounted across the range boundary, the top, 11 and 26
     - 0
     - 0
     - 0
     - 0
     - schematic, divider_seq bench
   * - Duty of clk_out, ring driving the buffer at the lock points of 0.6 and 1.2 GHz
     - 45 to 55%
     - 48.98 to 51.83
     - 48.39 to 50.00
     - 48.63 to 51.85
     - schematic, ring bench, CI run of 2026-12-23 on commit 16f4b12
   * - Least swing of clk_out, missed cycles of clk_out and the spine's clkbuf_16
     - ≥ 90% of VDD, 0
     - 102.9%, 0
     - 102.1%, 0
     - 102.8%, 0
     - schematic, ring bench, same run
   * - Static phase offset before trim, worst of 8 samples, ss devices at
       1.71 V and -40 °C
     - ≤ 80 ps
     -
     - 57.55
     -
     - extracted pump, pfdcp bench with mismatch, CI run of 2026-12-24 on
       commit 27d902c
   * - CPU time of the loop bench (stretch)
     - ≤ 2070 s at ff
     - 740 s
     - 646 s
     - 925 s
     - loop bench

The loop bench makes the two runs that the specification allows where the
whole transistor loop takes over 30 minutes a corner: a settling run of
2.5 µs with the detectors, pump, bias and filter on transistors around a
behavioural oscillator and divider fitted to the whole deck at the corner,
and ten reference cycles of the whole transistor deck. In the ten cycles no
divider interval had the wrong count at any corner (9 checked), and the C1
voltage moved by -3.56, -5.69 and -3.65 mV with the divider 1 ns ahead, the
right sign. The run takes 50 steps a cycle of the target, as every frequency
and power reading does.

The logic bench takes its loop model's band tables, pump current, preset
levels and filter from its own ngspice runs at tt, made in its run folder
before Icarus starts. The other corners reach the logic through four stress
sets, the tt fits scaled by the factors below, and each cold start is
checked against the result that the calibration rule states for it
(doc/blocks/logic.md Section 7).

============  =====  ===================  ====================================  ===============
Set           Kvco   Band spacing (log)   Offset                                Presets scaled
============  =====  ===================  ====================================  ===============
slow          0.80   1.12                 0.70, bounded by the bands' coverage  to 1.71 V
fast          1.20   0.88                 1.45, bounded by the bands' coverage  to 1.89 V
presets_low   1      1                    1                                     to 1.71 V
presets_high  1      1                    1                                     to 1.89 V
============  =====  ===================  ====================================  ===============

6. Noise budget
===============

The jitter is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in transient. The ring's share comes from its
impulse sensitivity and .noise at frozen points of the cycle, the pump's
from .noise of the pump and bias times its duty, the filter's from .noise of
the loaded filter, and the quantization residue from the bit-exact datapath.
The ring's share counts its reference (ringref) with the ring's bias network.
The table gives each source alone at the output, integrated from 10 kHz to
25 MHz, at N.F 18.3 (model bench, extracted pump).

=======================================  =======  =======  =======
Source (ps)                              tt       ss       ff
=======================================  =======  =======  =======
ring and its reference                   6.23     5.20     5.58
pump                                     2.92     2.88     2.90
filter                                   1.21     1.29     1.06
quantization residue, cancellation on    2.44     2.10     2.76
quantization residue, cancellation off   38.92    33.33    43.98
total, cancellation on                   7.40     6.44     6.95
=======================================  =======  =======  =======

The free-running ring's L(1 MHz) at 1.2 GHz is -91.15, -91.10 and -91.41
dBc/Hz (estimate), against the plan's -95 dBc/Hz, and the pump's share is near
2.9 ps against the plan's 1.0 ps. Both stand on signoff/pending.

7. Power
========

The power by block at 1.2 GHz is listed below. The total is the loop
bench's transistor run. The ring and divider figures come from their own
benches, and the remainder is the total less those two.

=========================================  =======  =======  =======  ================================
Block (mW)                                 tt       ss       ff       Source
=========================================  =======  =======  =======  ================================
analog loop, total                         4.62     3.17     5.53     loop bench transistor run
ring and its reference                     1.68     1.39     2.08     ring bench
divider at M = 24                          0.21     0.19     0.22     divider bench (make target)
buffer, retime, detectors, pump, bias      2.74     1.51     3.23     total less ring and divider
logic at 50 MHz                                                       4.12 slow and 5.98 fast, flow bench
=========================================  =======  =======  =======  ================================

The divider bench is a make target outside CI, and its figures are those of
its block page (doc/blocks/divider.md).

8. Area
=======

The drawn pump's area comes from its layout, signoff/pump.toml
(cp.area_um2, 17878 µm² with its tap rings, 208 devices in LVS). No other
block is drawn, so no other area is measured. The logic's cells take
43,711 µm² after synthesis by its OpenROAD flow and 48,116 µm² in its
routed layout (flow bench, 45% utilisation, without fill, tap and antenna
cells), against the plan's 50,000 µm². The flow's library corners are
sky130_fd_sc_hd ss at 100 °C and 1.60 V and ff at -40 °C and 1.95 V. The
kit has no view at the specification's 125 °C, so the slow corner is
timed 25 °C cooler and 0.11 V lower than the specification's ss. The loop filter's capacitors alone set a floor for the analog
area: C1 is 66 MIM units of 30 × 30 µm (59,400 µm² of capacitor), C2 and C3
add about 1,400 µm².

9. CPU time of the benches
==========================

The CPU seconds that each bench printed in the CI run of commit ca1b5b3 are
listed below. The run's host ran up to 8 benches at once, so these times
include the contention of a loaded host.

============================  =======  =======  =======  ==========================
Bench                         tt       ss       ff       Samples
============================  =======  =======  =======  ==========================
ring                          244      216      259
drift                         180      142      165
model                         343      321      435      197 to 286 (5 at tt)
pfdcp                         74       64       85       10 to 26 (24)
loop                          766      664      899
logic                         363                        own fits at tt, 243 in ngspice
flow                          956                        slow and fast library corners
pump bench (pump.toml)                                   114 s of wall time, three corners
============================  =======  =======  =======  ==========================

The divider_seq deck prints no CPU time. Benches share no results: each run
recomputes the decks its rows need in its own run folder, so the model and
loop benches each run the pump's static and skew decks at a corner, and
every planted fault runs its benches whole (doc/notes/ci-time.md). The same
benches printed about 2.5 times these CPU seconds in the CI run of commit
4483713 on a host under another load.

10. What was not run
====================

The items below were not run, or were run outside CI, and each stands on
signoff/pending where it is a row or a part.

- The whole transistor loop for 2.5 µs is a make target (`make loop-whole`),
  not run in CI. The loop's figures come from the settling run and the ten
  transistor cycles.
- The model's cold start with the whole logic co-simulated is a make target
  (`make cold-start`), run outside CI on commit 39fc4d7: at tt both N.F
  12.37 and 23.99 locked, at 190.8 and 277.9 µs from reset, in bands 10 and
  27 with pump code 6 (model, behavioural vctl preset, note "Model: cold
  start with the whole logic", Section 7).
- The model's relock with the whole logic is a make target
  (`make relock-logic`), run outside CI at tt alone. After a cold start at
  N.F 18.3 locked in band 24, LOADs of that band's words at 0.7 and 1.0 V
  (17.519482 and 19.955710) relocked to 100 ppm in 3.20 and 3.84 µs, with the
  band code held and locked high throughout (model, behavioural vctl preset,
  same note, Section 5). It was not run at ss or ff. It was made before the
  ring's band bank was split and before the timing changes of the logic's
  edge counter, word hand-off and watchdog, and was not run again.
- The cancellation residual rows, the skewed process corners sf and fs, and
  the model's large-signal pump are not built.
- The block benches ring_start, ringref, buffer, divider, retime, pfd, cp,
  bias, cosim and behave carry no row and run only as make targets.
- Only the pump is drawn. Every other block is simulated from its schematic
  with estimated wire loads.
- `signoff run --release` was run once, on commit 6dc4b24: SIGNOFF PASS for
  the pump's configuration and SIGNOFF FAIL for the PLL's, whose six rows on
  signoff/pending block a release (doc/notes/release-run.md).
