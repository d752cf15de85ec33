# The kit's adder map left the gain fit too slow for ref_clk

The first synthesis of ullfracn_ctrl through the flow used the sky130hd platform's adder
map, which builds every adder from full-adder cells in a ripple chain. Before placement the
68-bit compare and subtract of the gain fit's divide step took 22.6 ns at the slow corner
against the 20 ns of ref_clk (worst setup slack -2.95 ns at u_sequencer.u_calc.remainder),
and the MASH stages on div_clk took 22.7 ns (STA of 1_synth.odb, scratch run).

The flow now clears ADDER_MAP_FILE, so ABC builds the adders itself. The divide step then
took 18.9 ns before placement, and ref_clk was met after the clock tree with 0.12 ns
(4_cts.odb with placement parasitics). The div_clk path stayed far from its period
(note "The div_clk domain cannot run at 273 MHz at the slow corner").
