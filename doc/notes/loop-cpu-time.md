# Loop: the whole-deck run costs four to five times its estimate

The plan priced the 2.5 us transistor loop at about 21 minutes on one core,
from a probe of 600 kit transistors at 0.35 s per simulated ns. The deck as
built holds 798 devices and ran at 1.2 s per ns open loop and about 1.7 s per
ns closed, so the loop bench takes well over an hour a corner.

An 80 ns open-loop run at tt was profiled with `rusage all`. Of 65.8 s,
19 s went to reading and expanding the kit's subcircuits and 48.5 s to the
transient, of which 34.7 s was device evaluation (10,830 Newton iterations
over 2,968 time points, about 3.2 ms an iteration). The time step is set by
the ring's edges, so most steps sit at 13 to 17 ps whatever the limit.

Each of these was tried on that run and left out: the KLU solver, gear
integration, looser reltol, vntol and abstol, device bypass, a 33 ps step
limit and no step limit. Wall times moved between -12% and +15% of the base
run on a shared machine, so none is a clear saving. Leaving out the
co-simulation saved 20%, but the loop needs it.

The bench keeps the whole deck, one thread a run, and a time limit of 112
minutes a corner. The split that the specification allows for runs over 30
minutes a corner (a behavioural settling run and ten reference cycles on
transistors) is not built yet and is listed as pending.
