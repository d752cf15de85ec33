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

Fix: the split that the specification allows for runs over 30 minutes a
corner. The settling run keeps the detectors, pump, bias and filter on
transistors and the datapath in d_cosim, and replaces the ring by an XSPICE
d_osc, whose table is the whole deck's tuning in the band at that corner, and
the divider and retime pair by model/divider_model.sv, with the whole deck's
delay from an oscillator edge to div_a. The oscillator is then a stream of
events rather than a waveform to integrate: a 200 ns trial at tt took about
400 time points a reference cycle against about 740 for the whole deck, over
half the devices, and the 2.5 us run took 377 CPU seconds against 4811 for
the whole deck. Ten reference cycles of the whole deck,
started at the settled vctl, follow it. The 2.5 us whole-deck run is kept as
`make loop-whole`. The loop bench at tt (`signoff sim ... loop --corner tt`)
then took 991 CPU seconds in all: about 2 minutes for each held preset run,
1 for the alignment run, 5 for the settling run and 6 for the ten cycles of
the whole deck.
