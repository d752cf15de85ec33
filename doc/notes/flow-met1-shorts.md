# Detailed routing of the logic spent its passes on met1 shorts

With the platform's global routing adjustment of 0.2 on every layer, global routing put
about half of the logic's wire on met1 (144 of 297 mm) and little on met3 and met4 (under
20 mm together). Detailed routing started from 6,712 violations, 3,484 of them met1 shorts,
and its first pass left 3,598, each pass taking about 13 CPU minutes (scratch run of the
flow with the pipelined datapath, four threads). An earlier run on two threads was stopped
in its second pass with 4,724 violations after more than 36 minutes.

Cause: the standard cells' pins are reached from met1, and met1 between the pins is also
the cheapest layer for global routing at 0.2. Detailed routing then has to move most of
those routes off met1 a pass at a time.

Fix: flow/fastroute.tcl derates met1 by 0.6 and met2 by 0.4 and keeps 0.2 above. In the
next run the first pass started from 4,712 violations, the passes went 1,621, 1,408, 276,
33, 4, 2, 2 and 0, and the layout finished with no routing violation, a worst setup slack
of 0.35 ns and a worst hold slack of 0.13 ns (scratch run of the flow as committed, four
threads, 5,930 CPU s in all). A run with met1 at 0.8 and met2 at 0.5 started from 3,772
violations but lost setup slack after global routing (0.07 against 0.13 ns), and was
stopped in its second pass, so 0.6 and 0.4 were kept.

Two antenna violations were found after routing in that run, and the flow's repair put in
two diodes and routed again, which cost a third pin-access pass. Detailed routing took 4,456
of the run's 5,930 CPU s.
