# Loop bench: the extracted pump's fingers nearly triple its CPU time

With the pump's layout key set in the PLL's configuration, the loop bench at ff
(`signoff sim signoff/ullfracn.toml loop --corner ff`, 2026-12-21, drawing of
commit 7effaeb, host load about 5) took 4736 CPU s and 2962 s of wall time,
against 1697 CPU s in the CI run of commit e99ac97 with the pump's schematic.
The held runs took 331 and 340 s each, the settling run 1568 s, the transistor
run 1441 s and the model comparison 974 s. The deck counted 1079 devices.

Magic extracts every finger and every unit of an `m=` as a device of its own,
so the pump's 197 transistor lines became 469. The largest groups are the
follower tail (48 units), the code DAC's diode and its bits (32, 16 and 16),
the trim's diode and bits (16 each) and the bus transmission gates (4 fingers
each).

The settling deck of that run was cut to 0.5 us and run alone with three
pumps (ngspice 45, one thread, same host and load):

| Pump in the deck                                                      | CPU s |
|-----------------------------------------------------------------------|------:|
| schematic                                                             |   149 |
| extracted, parallel fingers of equal size merged into one `m=` device |   155 |
| extracted as Magic writes it (469 transistors, 1163 capacitors)       |   223 |

The wiring capacitors cost about 4%, and the fingers the rest. The fix is the
one the plan gives for the drawn pump, the devices whose size alone matters
drawn with few fingers, so that the loop bench at ff stays within 15% of its
CPU time with the schematic. The bench's CPU time also moves with the host's
load (tt took 1265 CPU s in CI and 2095 s in `make loop` from a fresh clone
at a load of about 4), so the bound is printed as the stretch row loop_cpu
and not gated.

The same ff run also missed lock (112.6 ppm over the last 40 reference
cycles, with the output phase still drifting by 89 ps over that window) and
gave a model error of 50%, from the lone-pulse charge of the extracted pump
(cp-extracted-lone-pulse.md).
