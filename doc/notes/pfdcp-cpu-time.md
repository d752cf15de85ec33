# Detector and pump bench: CPU time

The pfdcp bench took the largest share of CI: a nominal run at tt took 1094 CPU s (signoff sim at tt before the change, schematic), and each of the 24 mismatch samples ran the offset and trim in 95 to 220 CPU s. The model bench calls the same block figures at every corner and sample.

The runs of the nominal pass at tt are listed below, with their wall times on one core each. The old bench ran them one after another.

| Run | Before | After |
|---|---|---|
| static operating points | 103 s, 73 operating points with gmin stepping each | 21 s, one DC sweep |
| offset | 91 s, two steady cycles at 10 ps steps | 23 s, two runs of one cycle |
| trimmed | 61 s | 11 s |
| curve | 227 s | 59 s |
| skew | 108 s | 65 s |
| ring band search and tuning | 408 s for 32 bands, 167 s for 7 tuning points | 92 s for 4 bands and 3 tuning points |
| spur | 70 s | 35 s |

The savings come from five changes.

1. Every DC point of the static run follows the one before in a single DC sweep, with the pins driven from tables of a swept index. A fresh operating point of this circuit needs gmin stepping (1.4 s), a continued one does not. At ff (-40 C) each point still falls back to gmin stepping, and the sweep costs as much as the separate operating points did.
2. The charge runs hold the step near 5 ps only in a window around the edges of each cycle and allow 200 ps in the quiet rest, through a pacer sine on a node of its own. With a fixed 10 ps step 90% of the points lay in the quiet part.
3. The offset comes from a secant search that starts at zero phase, two runs of one cycle at most corners and samples. A run's first cycle starts from the operating point and is read. It lands within 0.03 fC of a cycle that follows a like one.
4. The trim leaks, the offset search, the trimmed check and the curve share one ngspice session (pipe mode), which loads the circuit once.
5. The ring runs take only the bands and tuning points that the band search rule and the three-point vctl fit read, which gives the same band, vctl and Kvco (28, 0.9137 V, 530.92 MHz/V at tt before and after).

The independent runs go two at a time. The CPU of the new bench is listed below (signoff sim with the final bench, schematic). The host ran at a load of 8 to 14 on 8 cores through these runs, which stretched the CPU time of each run by up to a factor of two against the quiet host of the run before the change.

| Run | tt | ss | ff |
|---|---|---|---|
| nominal (CPU s) | 301 | 304 | 524 and 570 |
| a mismatch sample (CPU s) | 58, sample 1 | | 39 to 93, eight samples |

At ff the static sweep (66 points with gmin stepping) and the ring runs take most of the time. Higher itl2, rshunt and gmin did not make the DC continuation converge at ff.

The figures that moved are listed below. The cell currents, Icp, band, vctl and Kvco did not move at any corner.

| Figure | tt before | tt after | ss after | ff after |
|---|---|---|---|---|
| offset, nominal (ps) | +38.0 | +41.6 | +9.0 (was +4.8) | +63.0 (was +60.8) |
| offset after trim, nominal (ps) | +5.6 | +0.5 | +2.0 | -0.2 |
| A/B skew (ps) | 0.67 | 0.75 | 1.30 (was 1.36) | 0.03 (was 0.18) |
| least reset overlap (ps) | 338.8 | 337.8 | 474.1 (was 475) | 253.7 (was 255) |
| charge slope over 0 to 833 ps (uA) | 95.31 | 95.37 | 76.32 | 118.91 |
| charge deviation from a line (%) | 0.67 | 0.79 | 0.61 | 0.39 |
| reference spur (dBc) | -72.7 | -73.6 | -86.9 | -66.6 |

The offsets rise because the old bench read them low (see the note on the offset read low), not because of the shorter runs. With mismatch the ff samples read +28.9 to +81.1 ps before trim (were +25.0 to +79.9) and at most 5.5 ps after trim (was 9.1). The curve runs at 12 GHz pacing, and its deviation from a line reads 0.12 points higher at tt than at 15 GHz (0.67%), which stands for the accuracy of the curve that the model takes. The ss and ff values marked "was" are from the CI run before the change and the block description.
