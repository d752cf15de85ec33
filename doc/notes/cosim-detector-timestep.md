# Behavioural loop: timestep too small at an event

The classical and sel-off variants of the behavioural loop (python/ullfracn/behave.py) stopped with "Timestep too small" at 2023.66 ns and 403.66 ns. The step had fallen to 6.25e-24 s, one eighth of the least step that ngspice allows with a 5 ps maximum step. The cancel-mode deck, the bench `behave`, ran through twice.

Three changes were tried on scratch copies and none holds for a whole run. Detector flops of 10 ps instead of 1 ps moved the stop of the cancel deck to 273.36 ns. One pulse source for the reference instead of two moved it to 253.4 ns in the classical deck. A d_source table for the reference (no analog breakpoint at all) stopped the cancel and classical decks at 2073.4 ns and 2003.4 ns. Every stop fell on or within a few tens of ps of a reference edge, where the datapath and the detectors both take events. The cause inside ngspice was not found.

The bench keeps the version that ran through in cancel mode. The comparison runs are not complete, and their figures are read from the cycles before the stop.
