* ==========================================================================
* retime.spice : TSPC flop on the oscillator clock
* ==========================================================================

.subckt retime clk d q VDD VSS

* input stage, transparent while clk is low
xp1   n1    d     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ in series with clk
xp2   x     clk   n1    VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ charges x in half a period
xn1   x     d     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ short setup on a rising d

* precharged stage
xp3   y     clk   VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ precharge
xn2   y     x     n2    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small
xn3   n2    clk   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ fast y keeps the output glitch small

* output latch
xp4   qb    y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.68 ps=3.68  $ drives the output stage's gates
xn4   qb    clk   n3    VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xn2; the y race lifts q by under 0.1 V while the clock runs, 0.43 V on a first edge
xn5   n3    y     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as xn4

* output driver
* The detector's flop takes longer from a slow clock edge, so q must rise as
* fast as the reference does at the other detector pin: 53 against 49 ps
* from 20 to 80% at ss devices, 1.71 V and -40 C.
xp5   q     qb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.10 as=1.10 pd=7.36 ps=7.36  $ q rises as fast as the reference at the detector pin
xn6   q     qb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1.92 l=0.15 ad=0.56 as=0.56 pd=4.42 ps=4.42  $ half of xp5, as in the kit inverters

* wire estimate
cwqb  qb    VSS   0.5f
cwq   q     VSS   2f
.ends retime
