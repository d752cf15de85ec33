# Loop: CI runs over their time limit

The loop bench ran once at tt, outside signoff, with the datapath reset
released at 10 ns and 80 ns preset and alignment runs. Its 2.5 us loop run
took 75 minutes and locked to 2.8 ppm.

First CI run: the reset had been moved to 2 ns and the preset and alignment
runs shortened to 60 and 40 ns. The tt and ff loop runs were still going after
110 minutes and signoff stopped them. The bench was returned to the settings
of the run that finished, whose decks were checked to be the same text.

Second CI run, with those settings and a 112-minute limit: the tt loop run
again had not finished after 112 minutes. So the cause is not the settings:
a CI run shares its machine between the tt and ff loop runs and the other
benches, and a run that takes 75 minutes on an idle core of this machine has
no margin there.

Fix: the loop bench no longer runs the whole deck for 2.5 us. It makes the two
runs that the specification allows where the whole run takes over 30 minutes
a corner (doc/notes/loop-cpu-time.md), about 17 CPU minutes at tt in all
(one thread), with a limit of 90 minutes for a loaded CI host. The 2.5 us whole-deck run stays as `make
loop-whole` (bench loop_whole, not in CI).
