# Loop bench at ff with the extracted pump: 3770 CPU s against 2070

The loop bench's CPU time at ff is bounded at 2070 s, 15% over the 1800 s it took with
the pump's schematic. With the extracted pump of the present drawing (`signoff sim
signoff/ullfracn.toml loop --corner ff -j 2`, 2026-12-21, on a host that ran two
other ngspice jobs beside it) it took 3770 CPU s and 2257 s wall, so the row is
missed. The stages are listed below.

| Stage | CPU (s) | Wall (s) |
|---|---|---|
| ring search | 116 | 65 |
| ring tune and the two held runs | 871 | 439 |
| settling and transistor runs | 2176 | 1145 |
| transistor run's model comparison | 607 | 608 |

The deck held 1019 devices. The extracted pump brings 417 device lines, against 469
before the follower tail and the DAC and trim switches were drawn with few fingers, and
1168 wiring capacitors. The other figures of the run were a lock error of 2.37 ppm,
5.49 mW and a model error of 23.53% (limit 20%, model peak -110 ps at 0.26 us against
-126.2 ps at 0.34 us, settling 0.34 against 0.44 us).

The pump is not yet cut down far enough for this row. Of its 412 transistor lines, the
transmission gates still take 48, the DAC, trim and mirror units 126 and the cell
sources 32, and every wiring capacitor of the extraction stays in the deck.
