# Antenna repair after global routing

The stock flow repairs antennas after global routing without a margin and again after
detailed routing, where every repair reruns detailed routing with its pin access. In the
last flow run before the rewrite that rerun took 660 to 770 CPU s of pin access alone.

## Attempts

1. A ratio margin of 30% after global routing, with jumpers and diodes: one violation
   after detailed routing, which the repair there mended with a diode and a second pass
   of detailed routing (scratch run of the flow on the logic without its gain unit).
2. A margin of 50%, with jumpers and diodes: 14 diodes and 16 jumpers after global
   routing, again one violation after detailed routing and a second pass (flow bench in
   signoff sim on commit 1e6c942). A margin of 70% put in 75 diodes and 36 jumpers and
   still left one violation (scratch run from that run's clock tree).
3. A margin of 50% with diodes alone (repair_antennas -diode_only): 38 diodes, no violation
   after detailed routing, which ran once (scratch run from the same clock tree).

## Cause

A jumper moves a stretch of a global route to a higher layer. Detailed routing follows
the guide but does not always draw the jumper as planned, so the net's ratio after
detailed routing can exceed what the check after global routing saw, whatever the margin.
A diode protects the gate whatever the wire above it.

## Fix

flow/antenna.tcl repairs with diodes alone at a 50% margin. The repair after detailed
routing stays as a safety net, and the flow bench fails on a violation left after it.
