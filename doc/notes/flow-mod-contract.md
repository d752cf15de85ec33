# mod missed the divider's contract at the slow corner

The first routed runs of the lean logic with the pipelined datapath met every path but
mod's output. The divider needs mod settled 4 ring periods less 0.65 ns after its output
edge, which is 2.36 ns at the slow corner with the ring's top at ss (1.33 GHz). mod[3]
arrived at 2.48 ns: 0.99 ns of clock insertion, 1.15 ns through the mod[4] flop and 0.12 ns
through the gate that holds the modulus at 8 or more, then the port buffer (scratch runs of
the flow, slow corner, routed parasitics). The fast corner, with its own bound of 1.10 ns,
had 0.23 to 0.29 ns to spare.

## Cause

MOD_RESET was 16, so the mod[4] flop reset high, and yosys mapped it to a flop with an
asynchronous set (sky130_fd_sc_hd__dfstp_1), 0.35 ns slower to its output than the reset
flops at the slow corner. Storing bit 4 inverted moved the delay into the gate instead:
the gate became an OR of two flop outputs, and or2_4 took 0.50 ns, so mod[3] still
arrived at 2.46 ns (flow bench run in signoff sim, -0.107 ns).

## Fix

MOD_RESET is now 12, the lowest N, and the mod flops hold the code relative to it. Every
mod flop resets to 0, bit 4 reset low and bit 3 reset high, so the gate on bit 3 is a NAND
of two flop outputs. The first 10 intervals after reset are 12 in place of 16, still at or
above the logic's smallest modulus of 11, and the bit-exact reference and the benches'
pre-run take the value from datapath_ref.MOD_RESET.
