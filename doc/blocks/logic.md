# Logic (ullfracn_ctrl)

## 1. Design

ullfracn_ctrl is the synthesisable logic of the synthesizer, written in SystemVerilog with
one module a file in rtl/. It holds the register bank, the start-up sequencer with band
search and gain calibration, the lock detector, the reference watchdog and the fractional
datapath (ullfracn_datapath, instantiated unchanged). Every register has an asynchronous
active-low reset, and there is no initial block, delay or real arithmetic.

Three clocks are used. The register bank, sequencer, calibration arithmetic and lock
detector run on the rising edge of ref_clk. The divider edge counter, the watchdog, the
word hand-off and the modulus run on div_clk. The detector clears, the sharing of cells
and the DAC select are launched on the falling edge of ref_clk, away from every detector
pulse. The table below lists the modules.

| Module | Clock | Function |
|---|---|---|
| ullfracn_ctrl | all | top, output gating by the watchdog, falling-edge release flops |
| ullfracn_regs | ref_clk | registers, pair check on LOAD, status flags |
| ullfracn_handoff | div_clk | accepted word and mode into the divider domain at one divider edge |
| ullfracn_sequencer | ref_clk | power-up, band search, gain calibration, release, relock, the count window |
| ullfracn_gaincalc | ref_clk | pump code and band test from the stored fit, on one 18-bit accumulator, at most about 120 cycles |
| ullfracn_counter | div_clk to ref_clk | Gray count of divider edges, read on ref_clk |
| ullfracn_lockdet | ref_clk | lock judgement on the sequencer's window, running edge difference |
| ullfracn_watchdog | ref_clk to div_clk | reference loss seen from div_clk |
| ullfracn_sync | any | two-flop synchronizer |
| ullfracn_datapath | div_clk, ref_clk falling | MASH 1-1, phase accumulator, modulus, DWA |

The word is taken into the divider domain one divider edge after its request toggle is
seen, from a registered flag that drives the thirty load enables.

The datapath is pipelined so that each div_clk path holds one adder of at most 7 bits.
Each 21-bit MASH accumulator is cut into four 5-bit parts and a top bit, each one
cycle behind the part below it on a registered carry, and the fine step is registered
ahead of the phase accumulator. The accumulator's carry (or the MASH output in classical
mode) is registered beside N and the cancel mode, so that mod's only logic is the 5-bit
add and clamp of the modulus encoder. N, the top four bits of F and the cancel mode are
delayed with the pipeline, so each modulus and residue belong to one word, and the
residue is registered with mod before the DWA takes it on the falling edge of ref_clk.
mod and the residue are those of the unpipelined datapath for the same inputs, LATENCY =
10 divider edges later. LATENCY is a localparam of ullfracn_datapath, derived from the
MASH's part count, and the bit-exact reference, the datapath testbench, the co-simulation
builds and the benches' pre-run check or use the same number. During the first 10 edges
after reset mod is 16 and the residue 0. The chip runs thousands of divider edges before
the loop is released, and the model and the loop bench run the datapath for its 10 edges
with the detectors held clear before their locked start. One gate after the mod flops
drives mod[3] with q[3] OR NOT q[4], so the divider never sees a modulus under 8 even
when a mod flop samples its input mid-change.

The register names of the pipeline's last stage are listed below.

| Register | Holds |
|---|---|
| u_datapath.mod_q[4:0] | mod flops, ahead of the gate on mod[3] |
| u_datapath.carry_mod[2:0] | registered carry, -1 to +2 |
| u_datapath.n_mod[4:0] | N of the same word |
| u_datapath.cancel_mod | cancel mode of the same word, passed on to the residue's stage |
| u_datapath.cancel_carry | cancel mode that selects the carry and enables the phase accumulator, one stage earlier |
| u_datapath.residue_mod[3:0] | residue registered with mod, the source of the half-cycle path to the DWA |
| u_datapath.cancel_residue | cancel mode registered with the residue, the DWA's enable |

## 2. Ports

The ports of ullfracn_ctrl are listed below.

| Port | Direction | Clock | Meaning |
|---|---|---|---|
| ref_clk, div_clk | in | | reference and divider output (div_a) |
| rst_n | in | async | reset, active low |
| reg_addr[3:0], reg_wdata[23:0], reg_we | in | ref_clk | register write, taken on the rising edge |
| reg_rdata[23:0] | out | ref_clk | read data, registered, one cycle after reg_addr |
| band[4:0] | out | ref_clk | ring band code, 0 slowest |
| pump[4:0] | out | ref_clk | pump code, Icp = 95 uA x (pump + 16)/32 |
| trim[4:0] | out | ref_clk | pump offset trim, from TRIM |
| preset[1:0] | out | ref_clk | 0 off, 1 holds vctl at 0.5 V, 2 at 0.85 V, 3 at 1.2 V |
| pd | out | ref_clk | power-down of the pump and bias block, high while CTRL.enable is low; the ring keeps running |
| clr_a, clr_b | out | ref_clk falling | detector A and B held clear while high |
| mod[4:0] | out | div_clk | divider modulus |
| sel[15:0] | out | ref_clk falling | cell steering, low = path A |
| locked, lost_lock, cal_fail | out | ref_clk | status, locked and lost_lock also forced by the watchdog |

## 3. Registers

Every register is 24 bits wide on the bus. Unused bits read 0. The map is given below.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | CTRL | 0 | 0 | enable: sequencer runs, pd low |
| | | 1 | 1 | cancel: PFD/DAC cancellation, taken at LOAD |
| | | 2 | 1 | dither: LFSR dither of the MASH, taken at LOAD |
| | | 3 | 1 | DWA rotation of the cells, taken at LOAD |
| | | 4 | 0 | manual band: BAND is used and band search is skipped |
| | | 5 | 1 | gain calibration: pump code from the fit, else the table entry |
| | | 6 | 0 | LOAD: writing 1 checks and loads the N and F shadows, reads 0 |
| 0x1 | N | 4:0 | 20 | integer part shadow |
| 0x2 | F | 19:0 | 0 | fractional part shadow, steps of 2^-20 |
| 0x3 | BAND | 4:0 | 0 | write: manual band code; read: band in use |
| 0x4 | TRIM | 4:0 | 16 | pump offset trim |
| 0x5 | STATUS | 0 | 0 | refused pair, sticky |
| | | 1 | 0 | pump code clamped at 0 or 31, sticky |
| | | 2 | 0 | cal_fail, sticky |
| | | 3 | 0 | lost_lock, sticky |
| | | 4 | 0 | locked, read only, with the synchronised reference-lost flag |
| | | 8:5 | 0 | sequencer state (Section 4), read only |
| | | 9 | 0 | reference lost, sticky |
| 0x6 | PUMP | 4:0 | 16 | pump code in use, read only |
| 0x8 to 0xB | TABLE | 19:0 | 0x084210 | pump table entries 4k to 4k+3 at bits 4:0, 9:5, 14:10 and 19:15 |

Sticky bits are cleared by writing 1 to them. The pump table holds 16 five-bit entries
indexed by band[4:1], each the code that gives nominal loop gain at 307.2 counts per volt.

N and F are written to shadows and only a LOAD acts on them, so they may be written in
either order. On LOAD the pair is checked as a whole. A pair outside 12.0 to 24.0 (N
under 12, N over 24, or N of 24 with F not zero) is refused, STATUS bit 0 is set and the
old word stays. An accepted pair is copied with the mode bits into the divider domain at
one divider edge by a request and acknowledge toggle. A LOAD that arrives while the last
word is still being handed over waits for it. locked keeps its value while the band test
runs on the new word, about 2.3 us, unless the lock detector sees a slip first (note "The
LOAD from the top of the range read the old lock").

## 4. Sequencer

The sequencer leaves IDLE when CTRL.enable is set and steps through the states below.
The state number is readable in STATUS.

| State | Number | preset | Detectors | Leaves when |
|---|---|---|---|---|
| IDLE | 0 | 0 | both clear, pd high | enable set |
| POWER | 1 | 2 | both clear | 128 cycles |
| SEARCH_SETTLE, SEARCH_COUNT | 2, 3 | 2 | both clear | band chosen |
| CAL_SETTLE, CAL_COUNT | 4, 5 | 1, 2, 3 | both clear | three counts taken |
| CAL_FIT | 6 | 2 | both clear | code computed |
| PARK | 7 | 2 | both clear | 512 cycles |
| TRACK_A | 8 | 0 | A released, B clear, sel = 0 | first good lock window |
| SHARED | 9 | 0 | both released, sel from the DWA | a failed window or slip |
| REARM | 10 | 0 | both clear | 4 cycles |
| RECALC | 11 | 0 | unchanged | band test done |
| FAIL | 12 | 2 | both clear | LOAD or enable cleared |
| NO_REF | 13 | 2 | both clear | reference back |

Band search holds vctl at preset 2, waits 16 cycles after each band change and counts
divider edges over 256 reference cycles. It starts at band 0 and steps up until the count
exceeds 256. Of the last two bands it keeps the one whose count is nearer 256, the upper on
a tie. If band 31 still counts 256 or less, band 31 is kept and calibration decides.

Gain calibration counts over 1024 reference cycles at presets 1, 2 and 3 after 128 cycles
of settling at each, giving c0, c1 and c2 (clamped at 4095). cal_fail is set when 1024
lies outside [c0, c2]. The pump code follows the rule

    b = (c2 - c0)/2,  a = (c2 + c0)/2 - c1,  x = (T - c1)/b,  s = (b + 2 a x)/0.35
    pump = clamp(round(307.2 (E + 16) T / (1024 s)) - 16, 0, 31)

where E is the table entry of the band and T the target in counts of the fit, 1024 at
calibration and 1024 times the word in use over the word at calibration after a LOAD.
ullfracn_gaincalc takes the rule in the integer steps below, one after the other on one
18-bit accumulator, and python/ullfracn/calrule.py holds the same steps, floor for floor,
for the model and the tests. A full pass takes at most about 120 reference cycles.

| Step | Arithmetic | Bound or floor |
|---|---|---|
| target | T2 = floor(2048 w_now / w_fit), a 13-step restoring divide on the words' top 15 bits | T2 = 2048 exactly at calibration, ratio held to 1e-4 |
| fit | b2 = c2 - c0, a2 = c2 + c0 - 2 c1, d2 = T2 - 2 c1 | half counts in d2 |
| reach | b2, a2 and d2 shifted left by e until b2 has 10 bits | b2 of 1 to 1023, a2 within 11 and d2 within 12 bits (two's complement), else slope_bad |
| band test | in band when abs(49 d2 - 25 a2) <= 35 b2, by Horner's rule | exact |
| denominator | den = floor((b2^2 + 2 a2 d2) / 2^7), then V = floor(den / 2^j) under 2^11 | den <= 0 sets slope_bad |
| product | U = floor(floor(floor(T2 (E + 16) / 2) 215 / 2^8) b2 / 2^10) 2^(2 + e - j) | 0.21 taken as 215/1024, 0.019% low |
| code | pump = floor((U - 31 V) / 2 V), a five-step restoring divide | U - 31 V < 0 gives 0, U - 31 V >= 64 V gives 31 |

U is twice (pump + 16) times V, so the offset of 16 and the half of the rounding are
carried in the dividend as 31 V, and the clamps at 0 and 31 are compares of their own
ahead of the divide. Rounding is therefore half up. The unsigned steps stay under 2^18
and the signed ones under 2^17. A clamped code sets STATUS bit 1.

A fit beyond reach has a span of more than 1023 counts (Kvco/f above about 1.4/V), or a
bend or target offset with more bits than its span. No monotone ring gives one at
calibration, and a target in band never needs one. Such a fit reads as slope_bad, like a
slope that is not positive at the target: cal_fail at calibration, band search after a
LOAD. The counts and the top 15 bits of the word at calibration are kept as the fit.

The table below compares the rule with the exact rational rule over the committed ring
tables at tt, ss and ff and the logic bench's four stress sets on the tt table, at every
word from 12.0 to 24.0 in steps of 0.05, every table entry, and every LOAD in band
within 12% in steps of 1% (970,720 cases, `python -m ullfracn.calaccuracy`). The quotient
is pump + 16 before rounding.

| Figure | At calibration | After a LOAD in band |
|---|---|---|
| largest quotient error | 0.027 code steps (0.073% of gain) | 0.081 code steps (0.175% of gain) |
| codes that differ from the exact rule's | 255 of 53,984 | 8,107 of 970,720 in all |

Where a code differs, the exact quotient lies that near a half and the code is one step
away, 2.1 to 6.25% of gain. The error after a LOAD comes mostly from T2, which is whole
in half counts.

After the fit, vctl is held at preset 2 for 512 cycles so that C1 returns near 0.85 V, and
the loop is released on path A alone: clr_a falls on a falling ref_clk edge, clr_b stays
high and sel is 0. When the first lock window passes, clr_b falls and sel follows the DWA,
both on a falling ref_clk edge, so detector B starts on the same divider edge as A.

A failed lock window or a slip clears both detectors for 4 cycles and releases path A
again in the same band. The first window after that release holds the loop's acquisition
and is not judged. A second failure since the band was chosen restarts band search and
sets lost_lock.

A LOAD while the loop is closed runs the band test on the stored fit, seen from the new
word. The new target is in band when it lies between the fitted parabola at 0.6 V and at
1.1 V. If so, the pump code is recomputed and the loop stays closed. If not, locked is
cleared and band search restarts. The test and the new code take at most about 120
reference cycles (2.4 us), and the loop runs on with the old code meanwhile. A LOAD in any
other running state restarts band search.

A band search or calibration window times out when the divider gives no edge for 64
reference cycles. That sets cal_fail, and the sequencer waits in FAIL with vctl held at
0.85 V. A lock window of a stopped divider counts 0 and fails, so two of them lead back
to band search, whose first window then times out.

## 5. Lock detector and watchdog

The lock detector counts divider edges over windows of 1024 reference cycles. The window
is the sequencer's own: one 10-bit cycle counter and one start register serve band search
(256 cycles), calibration (1024 cycles) and the lock detector, which never run together.
Lock windows start at each release and follow one another while the loop is tracked.
A window is good when its count is within 1023 to 1025, and locked is set after two good windows in a
row. At that moment the difference of divider edges and reference cycles is stored. It is
compared on every reference cycle, and a move of 2 from the stored value is a slip, which
clears locked. A failed window clears locked as well.

The divider count crosses into ref_clk as a 16-bit Gray count through two flops, so each
sample is the old or the new count. The binary count steps in two bytes, the high byte on
a flag set one edge ahead, and the Gray code is registered from it one edge later. The
count is converted back to binary into a register on ref_clk. Both lags are constant, so
the count over a window does not change. The stored difference can therefore read one edge
either way, and a threshold of 2 does not trip on that.

The watchdog on div_clk reads a 4-bit Gray count of reference cycles through two flops.
If it does not move for 8 divider cycles, the reference is taken as lost. Then locked is
cleared, lost_lock is set, preset is forced to 2 and both detectors are cleared, directly
at the outputs, because the ref_clk logic is frozen. The reference counts as back after 4
steps of the Gray count, and the sequencer then starts again from band search. A single
toggle bit would not serve here, because the divider samples it at the reference rate
right on its edge in lock, and at half the rate it aliases to a stopped clock.

On ref_clk the flag is read only through its two-flop synchroniser. The synchronised
flag sets the sticky STATUS bit 9, holds STATUS bit 4 (locked) low and sends the
sequencer to NO_REF. Each of the 4 steps that clear the flag needs a reference edge, and
the last is seen on div_clk four divider edges after its own reference edge, so the
synchroniser samples the flag high at four reference edges or more after the reference
returns, whatever the phase of the two clocks. The locked output keeps the flag's direct
gating, because ref_clk is stopped while it acts.

## 6. Clock domain crossings

Every signal that crosses between the clocks is listed below with the way it crosses.
The word and mode need no timing across the crossing, because they are held still from
the request toggle until its acknowledge returns.

| From | To | Signal | Scheme |
|---|---|---|---|
| div_clk | ref_clk | divider edge count | 16-bit Gray count, two flops |
| div_clk | ref_clk | hand-off acknowledge | toggle, two flops |
| div_clk | ref_clk | reference lost | level, two flops, to the sequencer and STATUS bits 4 and 9 |
| div_clk | outputs | reference lost | level, gates locked, lost_lock, preset, clr_a, clr_b |
| ref_clk | div_clk | hand-off request | toggle, two flops |
| ref_clk | div_clk | word and mode | held, copied when the request arrives |
| ref_clk | div_clk | reference cycle count | 4-bit Gray count, two flops |
| ref_clk | ref_clk falling | clear and share requests | half-cycle path |
| div_clk | ref_clk falling | residue into the DWA | half-cycle path, as in the datapath |

div_clk normally runs at the reference rate, and within about 25% of it during band
search and calibration. While the loop follows a LOAD to a much lower word it can run at
the ring's highest frequency over the new modulus. The flow times the div_clk domain at
3.663 ns, the ring's top at the fast corner over the divider's smallest built modulus
(Section 8.2).

## 7. Verification

### 7.1 Logic testbench

tests/rtl/logic_tb.sv closes the sequencer's loops around a reference-cycle model of the
loop written in SystemVerilog. The oscillator frequency is the band's polynomial in vctl,
a divider counts oscillator periods with the logic's mod, and two tri-state detectors
drive a pump of 16 cells split by sel into a forward-Euler model of the third-order
filter. While a preset is active, vctl is held at the preset level and C1 charges through
R1 and R3. Reference edges fall on step boundaries, divider edges are placed inside a
step from the oscillator phase, and the detector charge is summed piece by piece. Steps
are 1 ns with the loop closed and 4 ns otherwise. A run with half these steps printed the
same band, code, counts and lock point in every case.

The band tables, pump current, preset levels and filter come from the bench's own run at
tt, made in its run folder through the corner's header and netlist before Icarus starts.
Every band of the ring is run at 0.5, 0.85 and 1.2 V with its real next stages, so each
band's law is the parabola through those points. One operating-point and .ac deck gives
the pump current at code 16 on path A with its output held at 0.85 V, the bias block's
three preset levels on the filter with the pump idle, and R1, C1, C2, R3 and C3 from the
filter's admittances at 1, 10 and 100 MHz. The ring's 90 fF gate load is added to C3.
python/ullfracn/fits_sv.py writes these figures into loop_fits.svh in the run folder, and
the testbench is compiled with that folder on its include path. At most two ngspice runs
go at once, each with one thread.

The other corners reach the logic through stress sets, which scale the tt fits by the
factors below. Each factor lies beyond the spread that the ring bench gives at ss and ff
against tt (Kvco/f 0.86 and 1.10 of tt, log band span 1.09 and 0.91, frequency 0.72 to
1.44 of tt). The offset is bounded by coverage: it is moved from 1 towards the asked
factor only as far as every word from 12.0 to 24.0 still locks, by the search rule's
band, at least 0.02 V inside 0.6 to 1.1 V. The preset levels are scaled with the supply,
as the bias block's resistor string scales them.

| Set | Kvco | Band spacing (log) | Offset asked | Preset supply | Purpose |
|---|---|---|---|---|---|
| tt | 1 | 1 | 1 | 1.8 V | the run's own fits |
| slow | 0.80 | 1.12 | 0.70 | 1.71 V | slow ring, wide bank, low supply |
| fast | 1.20 | 0.88 | 1.45 | 1.89 V | fast ring, narrow bank, high supply |
| presets_low | 1 | 1 | 1 | 1.71 V | preset levels at low supply alone |
| presets_high | 1 | 1 | 1 | 1.89 V | preset levels at high supply alone |

For each set and each cold-start word (12.0, 17.77 and 24.0), fits_sv states the
expected result by the calibration rule (calrule.py) and writes it into the include:
whether calibration succeeds, the band of the search rule on 256-cycle counts at preset
2 (with its neighbour where the two distances differ by under 2 counts), and the span of
pump codes that the rule gives on counts one divider edge either way of the model's. A
cold start is checked against that statement as well as by the checks below. The pump
table is written with a distinct entry for each band pair (16 + 7p mod 16 for pair p, so
neighbours differ by 7 or 9), and every check reads the entry that the band selects. The
clamp case alone fills the table with 0.

Every output of the logic is tested on its own with $isunknown at each edge of ref_clk
and each rising edge of div_clk during every case, and each case ends with one check an
output and one that the edges were seen. The committed tables in tests/cases/ serve only
as inputs of the generator's pytest cases.

Every case prints its checks passed and failed. A locked loop is checked for the
following: the band (after a band search the one that the search rule gives on the
model's own 0.85 V counts, either neighbour where the two distances differ by under 2
counts, and after a LOAD in band the one held before it), the pump code that the rule
gives on the counts and words the logic holds, exactly (the testbench carries the integer
rule of calrule.py), the loop gain from the
model's local slope at the lock point within 0.85 to 1.2 of nominal unless the code is
clamped, the lock point within 0.6 to 1.1 V, the mean oscillator frequency within 200
ppm of the target over 20 us, both detectors released with no pulse wider than 3 ns, sel
moving at a fractional word with cancellation on, and STATUS reading locked and shared.

The cases are listed below.

| Case | What it shows |
|---|---|
| cold_SET at 12.0, 17.77, 24.0 | cold start to lock at each of the five sets, against the set's stated result |
| step_in_band | 20.0 to a word 0.12 V up the band stays in band, pump code from the scaled fit, no search |
| write_orders_top | 23.5 to 24.0 written N first, back to 23.5 written F first, no refusal, band held in band |
| refused_pair | 24.5 and 11.99 refused and flagged, old word kept, lock held |
| trip_12_24_12 | LOADs out of band restart band search and relock |
| load_outside_0v6_1v1 | a LOAD landing at 1.15 V in the band restarts band search |
| cal_fail_out_of_band | manual band 0 at 24.0 sets cal_fail, holds preset 2 |
| cal_fail_timeout | a stopped divider times the window out |
| pump_code_clamp | table entries of 0 clamp the code at 0 and set STATUS, and the gain lies in the window scaled by 16 over the rule's quotient |
| classical_mode | cold start at 17.77 with cancellation off, every cell on path A |
| table_code | gain calibration off on the slow set, the code is the entry the band selects |
| reference_loss | reference stopped for 3.6 us, held at preset 2, divider edges counted from the stop, relock after return |
| lost_reference_status | STATUS bit 9 clear in lock, set after a 400 ns loss once the reference is back, cleared by a write of one, clear again after relock |
| load_24_to_15.5 | locked at 24.0 in the search rule's band, a LOAD of 15.5 out of band relocks in a new band, lost_lock stays clear, mod at 8 or more and known at every divider edge of the case |
| slow_slip | a 500 ppm error clears locked and restarts band search |
| release_at | slip at 20.3, path A released with the divider edge 0.3 to 17.8 ns before the releasing edge, in 2.5 ns steps |

The run of the logic bench (signoff sim signoff/ullfracn.toml logic --corner tt, 2026-12-22,
with the gain unit and shared window of Sections 4 and 5) printed the figures below. It gave
37 cases, 1053 checks passed and none failed, and 0 unknown bits in the reset test, in 325
CPU seconds, 194 of them in ngspice.

| Figure | Value |
|---|---|
| pump current at code 16 | 95.04 uA |
| preset levels 1, 2, 3 | 0.4987, 0.8492, 1.2019 V |
| R1, C1 | 6001 ohm, 119.99 pF |
| C2 | 2.524 pF |
| R3, C3 (without the ring's gate) | 8000 ohm, 0.2635 pF |
| band 0 and band 31 at 0.85 V | 0.4274, 1.4633 GHz |
| offset applied, slow and fast sets | 0.7057, 1.4495 |

### 7.2 Fit arithmetic

tests/rtl/gaincalc_tb.sv drives ullfracn_gaincalc with 500 seeded vectors and compares
the code, the clamp flag, the slope flag and the band test with calrule.py, bit for bit.
The vectors are listed below, and all 500 agree (pytest, tests/test_logic.py).

| Vectors | Count | What they reach |
|---|---|---|
| random fits | 400 | counts, table entries and word pairs within 15% of each other, with flat, falling and clamped cases |
| unit paths | 80 | 8 for each way the unit ends: span out of reach, bend or offset out of reach, den <= 0, clamp high in the scaling, in U + V and in the divide's check, clamp low, unclamped 0, unclamped 31 and codes between |
| band edges | 16 | abs(49 d2 - 25 a2) exactly 35 b2 (in band) and one more (out of band), on both sides |
| range ends | 4 | words 12.0 and 24.0 as fit and as new word, T2 of 4096 and 1024 |

### 7.3 Reset test

tests/rtl/ctrl_reset_tb.sv starts with every input unknown, asserts rst_n, starts both
clocks with the bus still unknown, then releases reset with the bus idle. It then writes
N, F and the control word with enable, and LOAD, and runs on for 300 reference cycles
into band search. Every output bit is tested on its own at each edge. It found 0 unknown
bits in 1117 samples. With the reset of the hand-off registers removed it finds unknown
bits on mod.

### 7.4 Lint and sign-off

Verilator 5.046 with --lint-only -Wall on ullfracn_ctrl gives no warning.

The logic was synthesised by Yosys 0.69 onto sky130_fd_sc_hd at tt (1.8 V, 25 C) before
sizing, for the top and for each module as its own top, with the command below, LIB being
the kit's sky130_fd_sc_hd__tt_025C_1v80.lib.

    yosys -p "read_slang rtl/*.sv --top TOP; synth -top TOP; dfflibmap -liberty LIB;
              abc -liberty LIB; stat -liberty LIB"

The table gives the figures before the gain unit's rewrite (commit 184fd06) and after it,
with the pipelined datapath in the last two rows. They are estimates before placement,
and the OpenROAD flow gives the routed figures (Section 8.3).

| Module | Cells before | um2 before | Flops before | Cells after | um2 after | Flops after |
|---|---|---|---|---|---|---|
| ullfracn_ctrl, unpipelined datapath | 9,526 | 89,080 | 1,557 | 3,432 | 35,562 | 696 |
| ullfracn_gaincalc, with its multiplier before | 6,654 | 58,308 | 914 | 880 | 6,919 | 89 |
| ullfracn_sequencer, gain unit included | 7,678 | 67,826 | 1,083 | 1,931 | 16,257 | 247 |
| ullfracn_lockdet | 384 | 3,714 | 63 | 248 | 2,390 | 37 |
| ullfracn_regs | 482 | 7,179 | 178 | 487 | 7,218 | 179 |
| ullfracn_datapath, unpipelined | 547 | 5,450 | 89 | 547 | 5,450 | 89 |
| ullfracn_datapath, pipelined | | | | 904 | 9,894 | 267 |
| ullfracn_ctrl, pipelined datapath | | | | 4,610 | 40,270 | 874 |

Of the gain unit's area, the 89 flip-flops take 2,225 um2. Its state register is kept
binary (fsm_encoding none), because Yosys recodes it one-hot otherwise, which gave 12 more
flip-flops and 368 um2 more in all.

The sign-off bench `logic` (python/ullfracn/logic_bench.py) makes its fits, compiles and
runs both Icarus benches, and prints the fit figures beside failures, cases, checks,
reset_unknown, ngspice_cpu_s and cpu_s. A simulation that fails or prints no value, a
bench that does not compile or run, or a log whose case lines do not add up to its
summary stops the bench with an error and prints no figure. The planted fault
tests/faults/logic_band_first_past.patch keeps the first band past the target. On a
patched copy of the logic, run in Icarus on the fits of the run above, the bench gave 17
failed checks in 7 cases against the clean run's none, among them bands one above the
rule's and pump codes outside the stated span.

## 8. Place and route

### 8.1 Flow

ullfracn_ctrl is placed and routed by the stock OpenROAD-flow-scripts in $FLOW_HOME on
sky130hd. flow/run.sh calls the flow's make with flow/config.mk, and the flow bench gives
it a work folder inside its own run folder. The flow's `make lvs` is not used. The settings
that differ from the platform's defaults are listed below.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog sources |
| ADDER_MAP_FILE | empty | the platform's ripple adders missed ref_clk before the gain unit was rewritten (note "The kit's adder map left the gain fit too slow for ref_clk") |
| ABC_48,116 um2 | 1 | the pipelined datapath's adders are 5 bits wide, and the speed script cost about 2,400 um2 of cells |
| ABC_CLOCK_PERIOD_IN_PS | 4800 | div_clk, the faster clock |
| SYNTH_KEEP_MODULES | mash11, phase_accumulator, modulus_encoder, ullfracn_counter | mapped on their own, so that their adders keep their depth (note "The div_clk domain cannot run at 273 MHz at the slow corner") |
| DONT_USE_5,635 | the platform's list and maj3_1, maj3_2, maj3_4 | ABC chains majority gates along carries, 0.9 ns a bit at the slow corner |
| FASTROUTE_TCL | flow/fastroute.tcl, met1 0.6, met2 0.4, others 0.2 | with 0.2 on met1, global routing left half the wire on met1 and detailed routing met thousands of met1 shorts a pass |
| MAX_REPAIR_ANTENNAS_ITER_GRT, POST_GLOBAL_ROUTE_TCL | empty, flow/antenna.tcl | the stock repair after global routing is replaced by one of diodes alone with a ratio margin of 50%, so that detailed routing and its pin access run once; the repair after detailed routing stays as a safety net |
| CORNERS | slow fast | both corners repaired and reported |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the kit's slowest view at 1.6 V, characterised at 100 °C against the specification's 125 °C, which no view of the kit reaches |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | above the specification's 1.89 V, the nearest fast view |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repair margin |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.62 | |
| NUM_CORES | 4 | |
| SKIP_REPORT_METRICS | 1 | the bench reads only the corner report and the route step |
| POST_FINAL_REPORT_TCL | flow/corners.tcl | per-corner slack, cell area and power at 50 MHz |

The constraints in flow/constraint.sdc derate every delay by 5% (0.95 early, 1.05 late).
After the stock final report, with the parasitics that OpenRCX extracted from the routed
layout (6_final.spef), flow/corners.tcl writes reports/.../6_corners.rpt. It holds the worst
setup and hold slack of each corner, each with its own bound on mod, the area of the
standard cells without fill, tap and antenna cells, and the power of each corner with both
clocks at 50 MHz. The power uses OpenSTA's propagation of an input activity of 0.1 of the
clock rate, and the clocks toggle every cycle.

### 8.2 Constraints

The clocks are given below.

| Clock | Period | Source |
|---|---|---|
| ref_clk | 20.0 ns | 50 MHz reference |
| div_clk | 4.8 ns | about 2.29 GHz, the ring's top at ff in band 31 at the top preset, over 11, the smallest modulus the logic gives |

Every state of the logic is timed at that period. Calibration windows, in-band LOADs and
long UP pulses after a slip run the divider faster than lock does, down to about 14.5 ns
at ss, so no state is exempt.

The register bus inputs and rst_n carry an input delay of 4 ns on ref_clk, and the ref_clk
outputs an output delay of 4 ns: sel[15:0] on the falling edge and the others on the rising
edge. clr_a and clr_b leave the falling-edge flops and are timed against the next rising
edge, the stricter choice.

mod must settle within the divider's contract, 4 ring periods less 0.65 ns after the edge
at the div_clk pin, with the logic's clock insertion counted (divider block page, Section 3.1). Each
library corner is paired with the ring's top at the same process corner: 1.33 GHz at ss
gives 2.36 ns, and 2.29 GHz at ff gives 1.10 ns (flow/modulus.tcl). The flow repairs to
the slow bound, and corners.tcl times each corner with its own.

The exceptions are listed below with their reasons.

| Exception | From | To | Reason |
|---|---|---|---|
| max delay 2.0 ns, clock latency ignored, no hold | ref_clk | first stage of the request and watchdog synchronisers | the clocks have no phase relation outside lock; the bound leaves the first flop 2.8 ns of a div_clk period to resolve, and the toggle and Gray codes accept the old or the new value; it is a number of its own, so a change of period cannot loosen it |
| max delay 2.0 ns, clock latency ignored, no hold | div_clk | first stage of the count, acknowledge and reference-lost synchronisers | as above |
| max delay 10 ns, no hold | ref_clk | n_div, f_div, mode_div | the word and mode are still from the request toggle until the acknowledge returns, and the load follows the toggle by three divider periods, 14.4 ns at the top rate |
| max delay 6.7 ns, no hold | div_clk | ref_clk falling edge | half-cycle path: in lock the divider edge sits within two oscillator periods (3.3 ns at 0.6 GHz) of the rising reference edge, and the residue is captured 10 ns after it; the next divider edge comes 6.7 ns or more after the capture |
| false path | div_clk | ref_clk outputs | the watchdog's flag drives locked, lost_lock, preset and the clears directly while ref_clk is stopped |
| false path | rst_n | div_clk | div_clk toggles while rst_n is released, since pd does not stop the ring, so a flop may leave reset an edge after its neighbours, which only starts its line an edge late: the handoff keeps its reset word until a request comes through a synchroniser; the count, dither sequence, MASH, word delay line and watchdog lead on to valid outputs from any state (a mix of the dither seed and its first shift keeps bit 1 set, and the mod gate holds any modulus at 8 or more); the detectors stay clear until the sequencer releases the loop after enable and 128 reference cycles |

STATUS reads only flags that have passed a synchroniser, so no exception ends at the read
register.

### 8.3 Results

The flow bench (python/ullfracn/flow_bench.py, the configuration's bench flow, also
`make flow`) runs the flow in a work folder inside its run folder and reads 6_corners.rpt,
the route step's metrics (5_2_route.json) and the antenna checks of the global and
detailed routing logs. It prints setup_slack_ns and hold_slack_ns, the worst of the two
corners, route_drc, the antenna violations after global routing and after detailed
routing, cell_count, cell_area_um2, power_mw, the higher of the two corners, and cpu_s. A
failed flow, a missing corner or a line it cannot read stops it with an error and no
figure, and an antenna violation left after detailed routing fails it. Its three rows are
flow_setup, flow_hold and flow_drc.

The figures below come from the routed layout, timed with the parasitics that OpenRCX
extracted from it (flow bench, CI run of 2026-12-22 on commit ca1b5b3).

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | 0.158 ns | 0.312 ns |
| worst hold slack | 0.607 ns | 0.176 ns |
| power at 50 MHz | 4.12 mW | 5.98 mW |
| routing violations, antenna violations | 0, 0 | |
| cells, without fill, tap and antenna cells | 5,635 | |
| cell area | 48,116 um2 | |

Synthesis gave 43,711 um2 of cells before sizing. Of the routed cells, 874 flops take
21,957 um2, and the timing repair added 211 buffers (1,579 um2). Both worst setup paths
end at mod: at the slow corner mod[3] leaves its flop 0.99 ns after the div_clk pin and
settles inside its 2.36 ns (note "mod missed the divider's contract at the slow corner").
The repair after global routing puts in diodes alone, with a 50% margin on the ratio.
With jumpers as well, at margins of 50% and 70%, one net still broke the rule after
detailed routing, and the repair there ran detailed routing and its pin access a second
time (scratch runs of the flow, note "Antenna repair after global routing"). With diodes
alone, detailed routing ran once (flow bench, CI run of 2026-12-22 on commit ca1b5b3).

Before the gain unit was rewritten and the datapath pipelined, the logic took 89,662 um2
before sizing and 119,178 um2 routed, and its flow 5,930 CPU s, of which detailed routing
took 4,456 s (a pipelined variant of the datapath in a scratch run, note "The div_clk
domain cannot run at 273 MHz at the slow corner", attempt 4).
