# Release run: the PLL's configuration is not releasable yet

`signoff run --release` was run once on each configuration, in a clean clone of commit 6dc4b24 with the build of `.ci/run` (`make layout extracted netlists model`), with `-j 4` beside two other jobs on the host.

| Configuration | Verdict | Time | What stood in the way |
|---|---|---|---|
| signoff/pump.toml | SIGNOFF PASS | 2 min 50 s | nothing: DRC, LVS, extraction, the pump bench at three corners and the layout fault passed |
| signoff/ullfracn.toml | SIGNOFF FAIL | 57 min | the six rows on signoff/pending, which a release run fails rather than leaves open |

The six rows that failed the PLL's release run are listed below with the figures that run printed.

| Row | Figure | Why it is open |
|---|---|---|
| frac_spur | -27.49 dBc, worst of 5 samples at tt | A/B skew of the front end with mismatch; the cancellation residual rows are not built |
| frac_spur_corners | -34.56 dBc at tt, -31.21 dBc at ff | as above, with a move at ff not yet traced |
| model_agreement | 285.72% at tt, 177.78% at ff | the model's pump in the large-signal cycles of the step |
| flow_setup, flow_hold, flow_drc | no bench named flow | the flow bench stays outside the configuration until one run finishes within CI's budget (doc/blocks/logic.md Section 8) |

None of these rows carries out_of_reach, so each of them must be met before a release. The three faults were caught (404 s). Every other row was met, at every corner and sample that the configuration runs.
