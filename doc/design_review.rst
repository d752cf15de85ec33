==========================================
ullfracn design review findings
==========================================

1. Findings on the plan
=======================

The plan was broken on paper before any circuit existed, by working concrete
cases through it at the worst corner. Each finding below keeps its identifier,
the case that fails, its severity, the fix or the reason for none, and the test
or run that covers it. The last column says whether that test exists in this
tree yet; where it does not, the item is listed in signoff/pending.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR-1
     - sel launched on div_clk changes inside pulse B or before the pulses of
       edge k, so the residue weights the wrong pulse (14.6 to 33.8 ps of
       jitter, 3.9 to 5.5 dB of cancellation)
     - serious
     - mod on div_clk, residue captured and sel launched on the falling edge
       of ref_clk
     - loop bench prints sel_margin_ns and fails below 3 ns; datapath bench
       checks that sel changes only on the falling edge
     - yes (8.26 ns at tt, loop bench of the current ring)
   * - DR-2
     - C1 80 pF with a 0.75 to 1.33 gain window gives 2.09 dB of peaking at ff
       and 2.82 MHz at ss, worse with the ring's vctl load
     - serious
     - C1 120 pF, Icp 95 uA, C3 0.25 pF plus the measured ring load,
       calibrated gain window 0.85 to 1.2
     - bandwidth and peaking rows at every corner, filter script test at the
       RC corners
     - yes (model bench in the sign-off run: 2.33/2.16 MHz and 1.04/0.86 dB at
       tt/ss, signoff sim of 2026-12-21)
   * - DR-3
     - first band whose 0.85 V count reaches the target puts lock at 0.36 V,
       and cal_fail at ss from N.F 21.48
     - serious
     - choose the nearer of two neighbouring bands, cal_fail only outside the
       chosen band's 0.5 and 1.2 V counts
     - logic bench at N.F 12.0, mid-band and 24.0; model lock there
     - yes (logic bench cold starts at each fit; model bench bands by the same rule)
   * - DR-4
     - gain calibration measures the chord, not the slope at lock, so loop
       gain reaches 0.62 of nominal
     - serious
     - three counts over 1024 cycles, parabola, slope at the target
     - ring bench local gain against the fit; logic bench pump code
     - yes (logic bench pump code against the model's local slope)
   * - DR-5
     - unequal retime loads give 12 to 21 ps of A/B skew, a -32.5 dBc spur
     - serious
     - equal loads on div_a and div_b (dummy flop input), 8 ps budget for the
       whole A/B skew, path swap as fallback
     - retime bench prints the A/B delay error; detector bench skew with
       mismatch; model spur rows
     - retime bench yes (2.3 ps at tt); pfdcp skew with the extracted pump 1.03 to 2.63 ps (DN) and 0.27 to 0.35 ps (UP) at nominal devices; skew with mismatch no
   * - DR-6
     - a stopped reference leaves locked asserted with vctl at 0
     - serious
     - div_clk watchdog, vctl held at 0.85 V, restart on return
     - logic bench loss-of-reference case
     - yes (logic bench reference_loss and cal_fail_timeout)
   * - DR-7
     - N and F written one at a time pass through refused or out-of-band words
     - serious
     - shadow registers checked as a pair on LOAD
     - logic bench cases for both write orders
     - yes (logic bench write_orders_top, refused_pair, step_in_band)
   * - DR-8
     - the loop run and a trim sweep exceed the CPU budget
     - moderate
     - 2.5 us loop run under 850 devices, trim computed from the untrimmed
       offset and checked once
     - loop bench prints device_count and cpu_s; the 2.5 us whole-deck
       run took 4811 CPU s at tt, four times the plan's estimate, so the loop
       bench makes the specification's two runs in its place: a settling run
       with behavioural oscillator and divider fitted to the whole deck at
       the corner, then ten reference cycles of the whole deck
     - yes; 807 devices with the ring reference; the whole-deck run is make loop-whole
   * - DR-9
     - ring flicker can push jitter over 12 ps at 125 C
     - moderate
     - starving devices 1 um or longer beside an unstarved path, 1/f^3 corner
       budgeted at 5 MHz
     - noise budget prints the 1/f^3 corner at every corner
     - ring sizing yes; the noise budget prints the corner, which misses the plan's 5 MHz (listed as ring_noise_budget)
   * - DR-10
     - 0.51 V left for the UP source at ss and vctl 1.2 V, too little for a
       cascode
     - moderate
     - replica-biased pump with no cascode above the UP source, 2% match over
       0.6 to 1.1 V
     - pump bench prints UP/DN mismatch over vctl; the drawn pump's
       configuration holds it to 2% on the extracted netlist
     - yes (0.100 to 0.129% over tt, ss and ff, extracted pump, nominal devices)
   * - DR-11
     - a 4-bit pump code reaches only 1.875x; classical mode reaches modulus 26
     - minor
     - 5-bit pump code; divider built for 8 to 31
     - pump bench codes 0 and 31; datapath bench modulus range
     - yes

2. Cases from the second review
===============================

A second reading of the plan found the cases below. The state of each is given
as it stands in this tree.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 6 34 26 22 12

   * - ID
     - Failing case
     - Fix
     - Test or run
     - State
   * - R2-1
     - detectors without a clear settle one reference cycle apart after a
       slip, a stable false lock with the cancellation lost
     - clear on both detectors; acquire on path A alone, clear B on a falling
       ref_clk edge before sharing cells; repeat after a slip
     - release at every phase in the logic bench
     - built: the detectors have clear inputs and the logic releases on path A;
       logic bench release at 8 divider phases
   * - R2-2
     - range extension miscounts when M alternates between 15 and 16
     - bypassed cell held in the state that starts a full count, range
       switched only at the output edge
     - divider_seq bench with 15-16-15, 15-18-15, 14-17-14, 24-23-25 and the
       moduli 11 and 26, each word launched early and late on div_clk at the
       ring's top frequency of the corner; project row divider_sequence at
       every corner; fault divider_last_cell_free
     - fixed at every corner (0 miscounts, divider_seq bench); the ss misses
       came from the late mod4 step, and the first cell at ss was mended by
       a latched second cell
   * - R2-3
     - a LOAD outside the present band keeps the band and never relocks
     - compare the new target with the stored band fit, restart band search
       when it is outside the usable vctl range
     - logic case 12.0 to 24.0 to 12.0
     - built; logic bench trip_12_24_12
   * - R2-4
     - the band chosen at one supply leaves too little vctl range after the
       supply moves by 10%
     - budget ring drift over supply and temperature, space the bands or
       regulate the ring
     - calibrate at one supply and temperature extreme, run at the other
     - fixed by the current-fed ring with its own reference (R3-1); drift
       bench at every process corner, project rows drift_window and
       drift_window_low
   * - R2-5
     - no configuration checks the drawn pump
     - a configuration of kind analog for the drawn pump and mirror with DRC,
       LVS and extracted benches
     - signoff/pump.toml: DRC in both decks, LVS, extraction, the pump
       bench at tt, ss and ff, and a layout fault that LVS catches
     - built: it ends SIGNOFF PASS (signoff run of 2026-12-21); the
       extracted pump does not yet replace its schematic in the PLL's
       configuration (listed as extracted_pump_in_loop)
   * - R2-6
     - locked stays asserted with a permanent frequency error of up to 0.29%
     - running count of divider against reference edges, lock within 1 and
       lost at 2
     - logic case with a small permanent error
     - built; logic bench slow_slip

3. Findings on the first loop
=============================

The first transistor loop was read as netlists and waveforms, and the changed
plan was read once more. The cases below were worked with the loop's measured
figures.

.. list-table:: Findings on the first loop
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R3-1
     - the ring follows its supply 2.5 times faster than its control (band 13
       at 0.85 V: 1.363 GHz at 1.89 V, 1.056 GHz at 1.71 V), so lock is lost
       inside the supply range
     - serious
     - current-fed ring on a rail that its inverters set, fed from a
       self-biased reference block (cells/ringref.spice); no current or swing
       follows VDD
     - drift bench at every process corner, rows drift_window and
       drift_window_low
     - met (vctl 0.657 to 1.033 V, at most 6.6% movement at a fixed band and
       vctl, drift bench)
   * - R3-2
     - the band range misses 0.6 GHz at ff and reaches 1.2 GHz at ss only at
       1.197 V, and the ring bench loads are lighter than the real ones
     - serious
     - 5-bit band bank; the ring bench loads the ring with the divider, the
       retime pair and its dummy, and the buffer with its spine load
     - ring bench rows and the lock vctl of 0.6 and 1.2 GHz at every corner
     - met (0.276 to 0.524 GHz low, 1.304 to 2.183 GHz high, lock 0.840 to
       0.953 V, ring bench)
   * - R3-3
     - with 41% overlap lock can sit 0.21 V from 0.85 V, and drift then needs
       vctl beyond 1.2 V
     - serious
     - bands overlap by 70% so that the nearer-band rule places lock within
       0.1 V of 0.85 V
     - ring bench overlap and lock vctl; drift bench
     - drift met; at ss the overlap is 68.4% and 1.2 GHz locks 0.103 V from
       0.85 V, listed as ring_band_plan
   * - R3-4
     - a released loop would stay on path A through the whole 2.5 us loop
       bench
     - serious
     - the loop bench starts the logic in the shared state, as after release
     - loop bench sel_edges and sel margin
     - yes (the co-simulated datapath shares the cells from reset)
   * - R3-5
     - an in-band LOAD can leave lock at 1.16 V with no drift room, and slips
       repeat silently
     - serious
     - in band judged at the fit's 0.6 and 1.1 V points; a second failed
       window restarts band search and sets lost_lock
     - logic bench load_outside_0v6_1v1 and slow_slip
     - yes
   * - R3-6
     - the relock step could cross a band edge at ss, where a band search
       costs 110 to 184 us
     - serious
     - step chosen from one band's fit at each corner; the model fails if
       the band changed
     - model bench relock_us; the model with the whole logic co-simulated
       (make relock-logic), which fails if the band code moves after a LOAD
     - yes at tt: LOADs of band 24's 0.7 and 1.0 V words after a cold start
       at N.F 18.3 relocked in 3.20 and 3.84 us with the band and lock held;
       not run with the whole logic at ss or ff, where the model bench's
       settled vctl outside 0.6 to 1.1 V stands for a band change
   * - R3-7
     - a 5-bit pump code wraps at ss, giving a loop gain near 0.35
     - moderate
     - the code saturates at 0 and 31, and STATUS flags it
     - logic bench pump_code_clamp; model bandwidth at every corner
     - yes
   * - R3-8
     - the reset overlap of two buffer delays may not turn the bus switches
       fully on, a dead zone near zero phase
     - moderate
     - none needed: the pfdcp bench finds no dead zone at any corner
     - pfdcp bench overlap_ps and the charge against phase
     - yes (least overlap 255 ps at ff, charge slope at the offset 2 to 3%
       above Icp, pfdcp bench)
   * - R3-9
     - the model bench runs 8 times and pfdcp 27 times in CI, and jitter down
       to 10 kHz needs a long residue
     - moderate
     - the residue from the bit-exact datapath reference over 2^17 cycles;
       sample runs compute only the sampled row's figure
     - CPU time of each bench, printed as cpu_s
     - residue and sample runs built; pump figures simulated once a run at
       code 16 and scaled; CI takes 34 minutes, within the 45-minute budget
       and over the 30-minute aim (listed as ci_time)
   * - R3-10
     - cancellation was shown at one word only; a word whose F is a multiple
       of 1/16 carried an estimated -27 dBc
     - moderate
     - the fractional spur row takes the worst over near-integer words and
       exact sixteenths, each printed
     - model bench frac_spur at every corner and with 5 mismatch samples;
       make spur-compare
     - yes, in the sign-off run; the row is missed (-30.5 dBc at tt, -33.5 at
       ss, -20.1 in the worst mismatch sample, listed as frac_spur and
       frac_spur_corners); causes found in the pump's lone DN charge, the
       replica and the retime skew with mismatch


4. Findings on the corners and the drawn pump
=============================================

The loop at its three corners, the model and the drawn pump were read as
netlists, plots and bench records, and a fresh clone's CI was run again. The
cases below were worked with measured figures, and the changed plan was read
once more by a reviewer of its own (R4-7 to R4-11).

.. list-table:: Findings on the corners and the drawn pump
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R4-1
     - the spur budget left out the front end's nonlinearity; the model's
       spur is -33.0 dBc at tt and -21.5 dBc in the worst mismatch sample,
       with A/B skew up to 61 ps from minimum retime flops on a 320 ps clock
       edge
     - serious
     - the spur budgeted on the cancellation residual (2.5 ps); one sharp
       local clock for the retime pair, flops, detectors and pulse inverters
       sized for matching, bus steps that cancel, replica sized for 0.5%
     - pfdcp cancel_residual_ps and skew rows at every corner with five
       samples; model spur rows
     - no; listed as cancel_residual
   * - R4-2
     - with the extracted pump, lone pulses carry up to 37% more charge per
       ps; the model's spur goes to -21.4 dBc and its phase step does not
       settle
     - serious
     - a second inverter on each bus turns the dump PMOS off after the out
       PMOS is on, wider pulse inverters, a standard-vt detector output stage,
       a grounded track between the paths' pulse tracks; the extracted pump
       enters every bench of the PLL's configuration
     - lone-pulse charge curves of the extracted pump; model and loop
       benches with the pump's layout key
     - yes (extracted factors within 0.03 of the schematic, edges 51 to 88
       ps at the bus gates); the replica loop still rings on the extracted
       wiring, listed as pump_replica_ring; the residual rows are not built
   * - R4-3
     - Magic extracts every finger, so the loop deck holds 1079 devices
       against the 850 of DR-8, and the loop bench stopped on its count
     - moderate
     - the deck is bounded by the loop bench's CPU time at ff, not by a count
     - loop bench cpu_s, stretch row loop_cpu; CI time
     - yes; the device count is printed and no longer gates
   * - R4-4
     - the drift bench at process fs needs vctl from 0.386 to 1.201 V; the
       ring's supply sensitivity is 1.14%/% there
     - serious
     - supply rejection that holds for both device types; corners sf and fs
       in the project's configuration
     - drift, ring range and overlap, divider_seq at sf and fs
     - no; listed as skewed_corners
   * - R4-5
     - the datasheet and the model's cold start with the whole logic were
       missing from the pending list
     - moderate
     - both listed until built
     - the pending list
     - yes (datasheet, model_cold_start)
   * - R4-6
     - model_error_pct reads 0.4% to 144% for changes of a few ps, and the
       model falls faster than the settling run by up to 70 ps over the
       first ten cycles
     - moderate
     - the model's pump follows the transistors in the large-signal cycles;
       the loop bench also prints the largest difference of the two phase
       errors over the step
     - loop bench model_error_pct and the printed deviation
     - no; listed as model_large_signal
   * - R4-7
     - the parts of the residual budget summed to 4.12 ps against 2.5 ps
     - serious
     - the budget split as a coherent sum: skew 3 ps, UP/DN sigma 0.5% at
       two, lone UP against lone DN 0.5%, 0.25 ps for bend and bus steps
     - pfdcp residual and skew rows
     - no; listed as cancel_residual
   * - R4-8
     - the skew bound read DN pulses only and left the pulse inverters out
       (4.25 ps rms from them alone)
     - serious
     - DN skew less UP skew at the bus gates, at most 3 ps, sigma at most
       1.2 ps shared by retime pair, flops and pulse inverters
     - pfdcp skew row with samples at every corner
     - no; listed as cancel_residual
   * - R4-9
     - bus voltages held equal in both states need identical out and dump
       gates, which gave +63 to +93 ps of offset
     - serious
     - a path's UP and DN bus steps move equal and opposite charge, with the
       offset before trim within 80 ps
     - pfdcp residual rows and offset with samples, extracted pump
     - offset rows yes (extracted pump); residual rows no, listed as
       cancel_residual
   * - R4-10
     - the residual and skew were sampled at tt only, where edges are
       fastest
     - serious
     - five samples at every corner, at the pump code the calibration picks
       for 1.2 GHz
     - pfdcp residual and skew rows
     - no; listed as cancel_residual
   * - R4-11
     - a CPU bound on the ten-cycle run alone did not keep CI within 45
       minutes
     - moderate
     - the loop bench at ff grows by at most 15% with the extracted pump;
       size-only devices drawn with few fingers
     - loop bench cpu_s at ff; CI time
     - yes; the few fingers cut 52 of 464 lines, so the benches take the
       extracted netlist with parallel fingers merged (207 lines); with the
       KLU solver and the runs then shared between benches, the loop bench
       took 1836 CPU s at ff and CI 40 minutes (CI run of commit 75bf9b6);
       the runs are no longer shared (R5-1), see doc/notes/ci-time.md
   * - R4 minor
     - ten block benches carry no row; the model is one file in an import
       circle; a lost reference shows only as lost_lock
     - minor
     - rows or make targets for the block benches; the model split by its
       equations; a sticky lost-reference bit in STATUS
     - configuration, model files, logic bench case
     - the sticky lost-reference bit: yes (STATUS bit 9, logic bench case
       lost_reference_status); block_bench_rows and model_split still listed


5. Findings after the drawn pump in the loop
============================================

A fresh clone's CI was run again and the benches, the model and the logic
bench were read for results shared between runs and for checks that cannot
fail, and the logic's flow for its area and its constraints. The rows below
are those whose fixes are built. The rest of this review (R5-7 to R5-12,
R5-15 and R5-17) stays on signoff/pending under the parts that carry it.

.. list-table:: Findings after the drawn pump in the loop
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R5-1
     - the model, pfdcp and loop benches read each other's static, skew,
       curve and ring runs from a cache in build/, and the planted filter
       fault read the clean run's ring and pump figures
     - serious
     - no cache; each run recomputes its decks in its own run folder; the
       pfdcp bench runs only its offset, trim, ring gain and spur, the loop
       bench no curve session, and the static sweep starts from the idle
       state's nodeset
     - CI from a clean clone; the model fault on its own runs
     - yes
   * - R5-2
     - the logic bench closed its loops around fits typed in from ring
       tables of an earlier commit, so a ring change left it passing on
       stale bands
     - serious
     - the logic bench runs the ring, pump, bias presets and filter at tt in
       its own run folder and fits them there; stress cases on those fits
       stand in for the ss and ff closures
     - logic rows at tt on the run's own fits, with the stress cases
     - yes
   * - R5-3
     - the loss-of-reference count ran from power-on, one pump-table value
       filled every entry, the clamp case's gain check always passed,
       unknown bits read as zeros, and the reset test never left IDLE
     - moderate
     - edges counted from the reference's stop, a distinct entry for each
       band pair, a gain check for the clamp, $isunknown on every output at
       each edge, and the reset test through enable and a LOAD
     - logic bench; a planted table-indexing slip run once outside CI
     - yes
   * - R5-4
     - the gain calibration with its multiplier took 58,713 of 89,662 um2
       of the logic before sizing (a 68-bit divide, 60-bit products every
       cycle, a 55 by 26 multiplier), and its flow 5,930 CPU s
     - serious
     - one sequenced unit on an 18-bit accumulator, the target from a
       13-step restoring divide of the words' top 15 bits and the code from
       a 5-step divide with the offset of 16 in the dividend and clamps of
       their own; one count window shared by the sequencer and the lock
       detector; calrule.py follows it floor for floor
     - gaincalc_tb bit-exact on 500 vectors, the logic bench, the flow
       bench's cell area in CI
     - yes
   * - R5-5
     - div_clk was timed at 3.663 ns (2.183 GHz over 8), a rate no state
       reaches, the datapath missed it by 12.58 ns, and mod was bounded only
       by 20% of that period
     - serious
     - the datapath pipelined in 5-bit parts with one LATENCY (10 edges)
       matched in the RTL, datapath_ref.py, the model's divider and the loop
       bench, which run it for LATENCY edges before their locked start; mod
       bounded by the divider's contract at each library corner; antenna
       repair after global routing, so detailed routing runs once
     - flow rows in CI at the slow and fast corners, datapath testbench
     - yes
   * - R5-6
     - STATUS read the unsynchronised lost-reference flag, the held word had
       an unbounded false path, the half-cycle path ignored the divider's
       wander and checked a 0 ns minimum, and the synchroniser bounds
       followed the div_clk period
     - moderate
     - STATUS from synchronised flags, with a sticky lost-reference bit; 10
       ns on the held word with a hold false path; the half-cycle path at
       10 ns less 3.3 ns of wander, with its hold margin stated; 2.0 ns on
       each first stage as a number of its own; the reset release on
       div_clk left untimed, because a flop leaving reset an edge late
       only delays its line (logic page, timing exceptions)
     - the flow's STA in CI; logic bench case lost_reference_status
     - yes
   * - R5-13
     - a 15 ns div_clk would miss in-band LOADs, calibration windows and
       long UP pulses, which reach 14.0 to 14.8 ns
     - serious
     - the whole div_clk domain at 4.8 ns, the ring's top at ff (about
       2.29 GHz) over 11, with no state exempt
     - flow rows at the slow and fast corners
     - yes
   * - R5-14
     - a mod flop that samples its D mid-change could hold a modulus under 8
     - serious
     - carry, N and mode registered ahead of the 5-bit add and clamp, and
       one gate after the mod register holds bit 3 high while bit 4 is low
     - flow rows; logic bench case load_24_to_15.5, mod watched at every
       divider edge
     - yes
   * - R5-16
     - stress cases on tt fits would drop the bias presets' corner effect
     - moderate
     - the stress cases scale the preset levels with VDD and bound the
       ring's offset by the bands' coverage, each with its expected result
       by the calibration rule
     - logic bench stress cases
     - yes in the logic bench; the model still calibrates at ideal presets,
       listed as model_bias_presets

6. Faults found in the built design
===================================

Faults found after the reviews, in runs of the built blocks, are kept in the
same form.

.. list-table:: Faults found in the built design
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - B-1
     - ss, 1.2 GHz: clk_out at 8% duty, spine's clkbuf_16 idle
     - serious
     - ring taps on the rail, hvt level-up stage
     - ring bench rows clk_out_duty_low, clk_out_duty_high, clk_out_swing,
       clk_out_cycles
     - yes
   * - B-2
     - pd high: ring runs at 0.31 to 0.54 GHz and 1.2 to 1.9 mA, where
       documents said it stopped
     - moderate
     - documents state it; reset false path argued with div_clk running
     - schematic run, not in CI
     - no
   * - B-3
     - ss devices, 1.71 V, -40 C, retime pair driving the detectors: offset
       89 ps in three of eight samples
     - serious
     - retime flop's output stage widened so div_a rises as fast as ref
     - project row offset_slow_cold
     - yes
   * - B-4
     - ff phase step: model's phase wanders 120 ps at the fractional offset
     - moderate
     - lone-pulse curves as least-squares lines through three cycles a width;
       the pump's replica ring stays open
     - loop bench row model_agreement
     - yes
   * - B-5
     - ff, code of the bias block's presets: offset 86 ps in one of eight
       samples
     - minor
     - bench calibrates at the bias block's levels, bracket per sample; pump
       term not mended
     - row offset, on pending at ff
     - yes
