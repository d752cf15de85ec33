# The div_clk domain cannot run at 273 MHz at the slow corner

div_clk is constrained at 3.663 ns, the ring's top frequency at the fast corner (2.183 GHz)
over the divider's smallest built modulus (8). In one div_clk cycle the first datapath went
from the MASH accumulators through both 21-bit stage sums in series, the carry sum y, the
fine step and the phase accumulator's sum to the modulus encoder's saturation and the mod
register. After the clock tree this path took 16.1 ns at the slow corner (ss, 100 °C,
1.60 V) and 5.3 ns at the fast corner (ff, -40 °C, 1.95 V), so the worst setup slack was
-12.2 ns and -1.3 ns (scratch run of the flow up to 4_cts.odb, placement parasitics).

## Attempts that did not meet the period

1. The platform's ripple adder map was dropped (note "The kit's adder map left the gain fit
   too slow for ref_clk"). That took the path from 22.7 to 17.9 ns before placement, which
   fixed ref_clk but not div_clk.
2. The logic's own smallest modulus (11, so 198 MHz or 5.04 ns) was considered in place of
   the divider's 8. It moves the requirement by 1.4 ns against a shortfall of 12 ns, and
   the clock stays at the divider's limit.
3. The repair in the flow (sizing, buffering and swapping after placement, the clock tree
   and global routing) took about 1.8 ns off and cannot remove 40 levels of logic.

## Cause

Two causes stacked. The datapath did two 21-bit additions, a 6-bit and a 7-bit addition
and a saturation in one cycle. And ABC, run by the flow's speed script, does not use the
clock period it is given: it maps for the longest path of the whole netlist, which is the
gain fit's arithmetic on ref_clk, and trades every shorter path for area. Each adder that
yosys had built as a prefix tree came back as a ripple of majority gates, 0.9 ns a bit at
the slow corner. An 11-bit half of the first pipelined MASH still took 9.8 ns (STA of the
synthesised netlist at the slow corner, no wires), and with the majority cells left out it
took 7.7 ns through a ripple of AOI gates.

## Attempt 4: a pipelined datapath, met in the flow and not kept

The datapath was pipelined (branch datapath-pipelined):

- Each MASH accumulator was cut into parts of at most 5 bits, each part a cycle behind the
  one below it on a registered carry, with x delayed to match, and the second stage added
  the first stage's registered parts. Its output was the unpipelined sequence for the same
  inputs, 8 cycles later.
- The fine step and the carry of the phase accumulator were registered, the word parts
  used after the MASH (N, the top four bits of F, cancel) were delayed with it, and the
  modulus of each carry was encoded a cycle ahead. The modulus and residue were those of
  the unpipelined datapath 10 divider edges later, and the bit-exact reference and the
  datapath testbench carried the same latency.
- The flow mapped the MASH, the phase accumulator, the modulus encoder and the edge
  counter as modules of their own (SYNTH_KEEP_MODULES), so that ABC kept their prefix
  adders, and left out the majority cells (DONT_USE_CELLS). These settings stay in the
  flow.

In a routed scratch run the worst setup slack was 0.35 ns at the slow corner and 2.04 ns
at the fast, the worst hold slack 0.13 ns, and detailed routing ended with no violation
(note "Detailed routing of the logic spent its passes on met1 shorts").

It was not kept. Until the pipeline has filled after reset, the modulus cannot carry the
fraction, so the first 10 intervals lose it, 8.3 ns of phase at N.F 23.99 (note "The
pipelined datapath spoiled the model's spur reading from reset"). The model and the loop
bench start the datapath from reset with the loop at its locked state, and the loop
bench's model comparison at ff ran away from that start (vctl to 10.6 V in the model).

The other timing changes of that work stay in the RTL: the edge counter steps in two
bytes, the word hand-off loads from a registered flag, the watchdog registers a step
before counting it, and the gain fit's wide constant products are registered a cycle
ahead of their use. With them and the unpipelined datapath the worst div_clk slack
before placement is -12.58 ns at the slow corner, all of it on the datapath, and ref_clk
has 5.8 ns (STA of the synthesised netlist without wires, flow as committed).

## Next

A shorter fill would keep the start: the top four bits of F and N could act at once, with
only the MASH's part of the fraction delayed, so that the first intervals miss less than
half an oscillator period. The benches' start would then be checked at every corner before
the flow bench enters the configuration.
