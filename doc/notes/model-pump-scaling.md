# Model: detectors and pump simulated at every pump code took the CI run

In the CI run of 2026-12-20 no corner run of the model bench finished within its 40 minutes. The bench ran `pfdcp.block_figures` at every pump code that the gain calibration chose (about five a corner), and one such call took 555 CPU seconds at tt in `signoff sim signoff/ullfracn.toml model --corner tt` (static cell currents 100 s, offset 90 to 150 s, charge curve about 250 s, skew 75 s).

The block figures are now simulated once a run, at code 16, and scaled to each calibrated code by (code + 16)/32, since the pump DAC returns (16 + code) of the 32 units of the bias diode to the cell sources (cells/cp.spice) and the bias block's reference current does not depend on the code. Cell currents, Icp, the charge curve and the charge slope are scaled. Skew, overlap, offset, trim leak and the phases of the charge curve are kept.

The scaling was checked once at tt against block_figures at codes 0 and 31 (`signoff sim signoff/ullfracn.toml pump_scaling --corner tt`, schematic, 1711 CPU s for the three codes). The differences are listed below.

| Figure | code 0 | code 31 |
|---|---|---|
| Icp of path A | 1.8% | 1.5% |
| cell currents, largest of the 64 | 1.7% | 1.4% |
| charge slope at the zero-charge phase | 4.9% | 3.1% |
| charge curve, largest difference over its span | 11.7% | 5.2% |
| pulse shape factor (charge slope against phase over the summed cell current) | 0.7 points | 2.5 points |
| skew, overlap | 0.67 and 0.68 ps against 0.67 ps; 338.6 and 338.8 ps against 338.8 ps | |

The charge curve's difference is almost all a constant charge that does not follow the code (leakage and switch charge), which moves the zero-charge phase from +38 ps at code 16 to +132 ps at code 0 and -2.4 ps at code 31. The model takes only the curve's slope against phase, as the shape of a lone pulse, and no constant charge, so that difference does not reach it. The shape factors of codes 0, 16 and 31 lie within 0.98 to 1.06 and differ from the scaled ones by at most 2.5 points. One reference code was kept, because codes 0 and 31 bound every calibrated code and no figure the model takes moves by more than 2.5%.
