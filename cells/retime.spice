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
xp4   qb    y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ drives one inverter
xn4   qb    clk   n3    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race
xn5   n3    y     VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak against the y race

* output driver
xp5   q     qb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10  $ detector clock pin and one flop input
xn6   q     qb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86  $ detector clock pin and one flop input

* wire estimate
cwqb  qb    VSS   0.5f
cwq   q     VSS   2f
.ends retime
