# Fractional spur, model against the settling run

## 1. Result

The word N.F = 23.3125 (F a multiple of 1/16) was run at the typical corner in band 13, in the loop bench's settling run and in the model started from the same state. Both spurs are read from the output edges from 1 us to the end of the 2.5 us run, as the largest tone from 1.2 to 25 MHz off the carrier. The run was `signoff sim signoff/ullfracn.toml spur_compare --corner tt (build/signoff/ullfracn.sim.spur_compare/spec/spur_compare/tt)`.

The two readings are listed below.

| Run | Spur | Offset |
|---|---|---|
| settling run (transistor detectors, pump, bias and filter) | -49.3 dBc | 1.200 MHz |
| model | -54.8 dBc | 1.200 MHz |
