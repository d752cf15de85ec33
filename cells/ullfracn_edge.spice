* ==========================================================================
* ullfracn_edge.spice : retime pair for the two detectors
* ==========================================================================

.subckt ullfracn_edge vco first div_a div_b VDD VSS

* ---------------------------------------------------------------- retime pair
xrt1    vco first div_a VDD VSS retime
xrt2    vco div_a div_b VDD VSS retime

* Dummy D load on div_b. div_a feeds xrt2 as well as its detector, so
* without this flop div_b would run lighter and early.
xrtd    vco div_b dummy VDD VSS retime

* ---------------------------------------------------------------- wire estimates
cwdiva  div_a VSS 4f    $ flop 1 to detector A and flop 2
cwdivb  div_b VSS 4f    $ flop 2 to detector B and the dummy
.ends
