# Loop: CI run over its time limit at tt

The loop bench ran once at tt, outside signoff, with the datapath reset
released at 10 ns and 80 ns preset and alignment runs. Its 2.5 us loop run
took 75 minutes and locked to 2.8 ppm. Before the whole CI run the reset was
moved to 2 ns and the preset and alignment runs were shortened to 60 and 40 ns,
to save a few minutes. In that CI run the tt and ff loop runs were still going
after 110 minutes, at about 100 CPU minutes, and signoff stopped them.

The preset then came out 1.2 mV higher (0.8553 V against 0.8541 V), so the
loop deck differed from the one that had run in 75 minutes by that value, the
reset time and 7 ps of reference delay. Nothing else changed. The cause of the
slower run was not found, because ngspice writes nothing of a run in progress.

The bench was returned to the settings of the run that finished, whose decks
were checked to be the same text, so CI repeats that run. The time limit of the
loop bench is 112 minutes.
