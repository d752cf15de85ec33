# Divider-side registers unknown after reset in the logic bench

The first cold start of the logic bench reported mod unknown after every divider edge. The
bench held rst_n low from time zero, which gives no falling edge, so the asynchronous
resets never acted. The ref_clk registers were cleared by their reset branch on the first
clock edges, but the divider side saw no edge because the bench's oscillator stops while
pd is high, until the sequencer leaves IDLE. The word hand-off and the datapath stayed unknown.

The bench now starts with rst_n high and asserts it, as a reset pin does. The reset test
keeps every input unknown before the clocks start and drives rst_n from unknown to low,
and finds no unknown output.
