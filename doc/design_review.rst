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
     - yes (8.29 ns at tt)
   * - DR-2
     - C1 80 pF with a 0.75 to 1.33 gain window gives 2.09 dB of peaking at ff
       and 2.82 MHz at ss, worse with the ring's vctl load
     - serious
     - C1 120 pF, Icp 95 uA, C3 0.25 pF plus the measured ring load,
       calibrated gain window 0.85 to 1.2
     - bandwidth and peaking rows at every corner, filter script test at the
       RC corners
     - no (model)
   * - DR-3
     - first band whose 0.85 V count reaches the target puts lock at 0.36 V,
       and cal_fail at ss from N.F 21.48
     - serious
     - choose the nearer of two neighbouring bands, cal_fail only outside the
       chosen band's 0.5 and 1.2 V counts
     - logic bench at N.F 12.0, mid-band and 24.0; model lock there
     - no (logic)
   * - DR-4
     - gain calibration measures the chord, not the slope at lock, so loop
       gain reaches 0.62 of nominal
     - serious
     - three counts over 1024 cycles, parabola, slope at the target
     - ring bench local gain against the fit; logic bench pump code
     - no (logic)
   * - DR-5
     - unequal retime loads give 12 to 21 ps of A/B skew, a -32.5 dBc spur
     - serious
     - equal loads on div_a and div_b (dummy flop input), 8 ps budget for the
       whole A/B skew, path swap as fallback
     - retime bench prints the A/B delay error; detector bench skew with
       mismatch; model spur rows
     - retime bench yes (2.3 ps at tt); skew with mismatch no
   * - DR-6
     - a stopped reference leaves locked asserted with vctl at 0
     - serious
     - div_clk watchdog, vctl held at 0.85 V, restart on return
     - logic bench loss-of-reference case
     - no (logic)
   * - DR-7
     - N and F written one at a time pass through refused or out-of-band words
     - serious
     - shadow registers checked as a pair on LOAD
     - logic bench cases for both write orders
     - no (logic)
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
     - yes; 798 devices; the whole-deck run is make loop-whole
   * - DR-9
     - ring flicker can push jitter over 12 ps at 125 C
     - moderate
     - starving devices 1 um or longer beside an unstarved path, 1/f^3 corner
       budgeted at 5 MHz
     - noise budget prints the 1/f^3 corner at every corner
     - ring sizing yes; noise budget no
   * - DR-10
     - 0.51 V left for the UP source at ss and vctl 1.2 V, too little for a
       cascode
     - moderate
     - replica-biased pump with no cascode above the UP source, 2% match over
       0.6 to 1.1 V
     - pump bench prints UP/DN mismatch over vctl
     - yes (0.18% at tt, nominal devices)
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
     - not built (sequencer)
   * - R2-2
     - range extension miscounts when M alternates between 15 and 16
     - bypassed cell held in the state that starts a full count, range
       switched only at the output edge
     - divider_seq bench with 15-16-15 and 24-23-25 sequences, mod set 0.41
       and 1.67 ns after the output edge; project row divider_sequence at
       every corner
     - fixed at tt and ff (0 miscounts in 24 intervals); at ss 6 of 24
       intervals miscount, listed
   * - R2-3
     - a LOAD outside the present band keeps the band and never relocks
     - compare the new target with the stored band fit, restart band search
       when it is outside the usable vctl range
     - logic case 12.0 to 24.0 to 12.0
     - not built (sequencer)
   * - R2-4
     - the band chosen at one supply leaves too little vctl range after the
       supply moves by 10%
     - budget ring drift over supply and temperature, space the bands or
       regulate the ring
     - calibrate at one supply and temperature extreme, run at the other
     - holds, open and listed. The ring alone at tt in band 13 gives
       1.363 GHz at 1.89 V and 1.056 GHz at 1.71 V for vctl 0.85 V, and
       reaches only 1.197 GHz at 1.2 V on 1.71 V, so a loop locked at 1.89 V
       loses lock when the supply falls
   * - R2-5
     - no configuration checks the drawn pump
     - a configuration of kind analog for the drawn pump and mirror with DRC,
       LVS and extracted benches
     - that configuration
     - not built (layout)
   * - R2-6
     - locked stays asserted with a permanent frequency error of up to 0.29%
     - running count of divider against reference edges, lock within 1 and
       lost at 2
     - logic case with a small permanent error
     - not built (lock detector)
