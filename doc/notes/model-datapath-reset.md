# The model's verilated datapath never saw its reset

The first model run with the pipelined datapath and its pre-run read a fractional spur of
+16.43 dBc at tt, and a phase-step run whose first error was -14.07 ns against the 100 ps
set (`signoff sim signoff/ullfracn.toml model --corner tt --samples 0`).

Cause: the model deck held rst_n low from time zero to 1 ns. The logic resets on the falling
edge of rst_n, and a level that is low from time zero gives Verilator no edge (note "The
verilated logic misses a reset held from time zero", where the cold-start deck met the
same thing). Every register kept Verilator's initial zero. The pipeline's N line then held
0 in place of 16, so the fill's ten intervals were 8 (the encoder's clamp) and the pre-run
ended 80 oscillator periods before the time the deck had placed the reference on. A
Verilator testbench of model/digital_model.sv with the same reset showed it, and also that
the LFSR stayed at zero, which no edge of the unpipelined datapath revealed: the model had
run without dither since the datapath was first verilated.

Fix: the model deck pulls rst_n low from 0.2 ns to 1 ns, as the cold-start deck does. The
same testbench then read mod 16 for ten edges, the word's moduli after them and the LFSR
stepping from its seed, and the model read -34.51 dBc at tt. The mend alone, on commit
184fd06 in a scratch clone, moved frac_spur_dbc from -34.60 to -34.51 dBc, spur_12p01_dbc
from -39.27 to -39.66 dBc and the phase step's peak time from 0.50 to 0.32 us. These are
the model with dither on, as the chip runs.

The loop bench's Icarus datapath starts at unknown values, and its reset from time zero
acts, since Icarus takes the change from unknown to 0 as a falling edge.
