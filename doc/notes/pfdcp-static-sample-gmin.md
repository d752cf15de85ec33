# Pump static sweep: gmin stepping at every point of a mismatch sample

The static sweep of the pump's cell currents (one DC sweep of a state index, each point starting from the one before) converges by continuation at tt nominal, with gmin stepping only at its first point. In the mismatch samples of the model bench at tt (`signoff sim signoff/ullfracn.toml model --corner tt --samples 2`, schematic) it fell back to dynamic gmin stepping at 66 of 66 points in sample 1 and 65 in sample 2. The sweep of sample 1 took 41 s of wall time in that run, against about 5 s at tt nominal.

The static deck of sample 1 was rerun by ngspice alone. The attempts and their results are listed below.

| Run of the sample 1 static deck | gmin stepping | User time |
|---|---|---|
| ngspice with no init file | 3 points | 5.6 s |
| ngspice with the sign-off run's init folder (ngbehavior=hsa) | 66 points | 27.5 s |
| the same, option itl2=400 | 66 points | 42.4 s |
| the same, option itl2=10 | 66 points | 31.1 s |
| the same, option itl2=5 | stopped unfinished | over 720 s |
| the same, option gmin=1e-10 | 66 points | 39.1 s |
| the same, option rshunt=1e12 | 66 points | 40.1 s |
| the same, every pin held at the idle state | 66 points | |

With every pin held, the 66 points read the same current to the last digit, so the mismatch is not drawn again at each point, and the sweep simply does not continue from the point before. The cell currents are the same either way. The cause inside ngspice was not found and nothing is changed, so a sample's pump figures cost about 25 CPU s more than a nominal run's. At ff the same sweep falls back to gmin stepping at nominal too (doc/notes/pfdcp-cpu-time.md).

A later attempt gave the sweep node voltages from an operating point at the idle state as .nodeset lines. Under the sign-off run's init folder the sweep of sample 1 then took no gmin step and read the same currents within 1e-10 A, but each point still took about 1 s (68 s against 92 s at tt), so it was not kept. The static sweep is now run once a corner for the model, pfdcp and loop benches together (doc/notes/ci-time.md).

## Nodeset kept

With the run cache gone, every bench that needs the pump's cell currents runs the sweep itself, so the nodeset was taken up again. The sweep now follows an operating point at the idle state, whose node voltages it takes as its nodeset. The first try aborted at tt ("The needed element doesn't exist in the matrix, but KLU mode cannot create a new element"), because the nodeset held nodes that only a source drives (VDD, the held output, the state index, the select and pulse pins), where KLU has no diagonal element to add. With those left out, the sweep of the model bench at tt took 10.4 s against 29.7 s without a nodeset, under the sign-off run's init folder, with the same currents within 1 pA. It still falls back to gmin stepping at 60 of its 66 points, so the cause inside ngspice is still not found.
