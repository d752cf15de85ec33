# Echoed figure cut by an ngspice note

In the CI run of 2026-12-20 the model bench's first mismatch sample at tt
stopped with "static run printed no dn_b_9". The pump's static run at pump
code 9 needed gmin stepping for that operating point, and ngspice wrote its
"Starting dynamic gmin stepping" note into the middle of the line
`static dn_b_9 = ...`. The run had converged; only the line was lost.

ngspice writes its notes to standard error unbuffered and the echo lines to
standard output through a buffer, and the runner sent both into one log
file. python/ullfracn/ngspice.py now writes standard output to NAME.log and
standard error to NAME.err, and still fails the run on an error line in
either. The figures are read from NAME.log alone.
