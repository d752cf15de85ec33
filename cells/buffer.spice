* ==========================================================================
* buffer.spice : clock buffer into the PHY spine
* ==========================================================================

.subckt buffer in out VDD VSS

* --------------------------------------------------------------- taper
xp1  a    in   VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26        $ about 2 fF on the ring output
xn1  a    in   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ about 2 fF on the ring output
xp2  b    a    VDD  VDD  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ fanout near 3.5
xn2  b    a    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ fanout near 3.5
xp3  c    b    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2    $ fanout near 3
xn3  c    b    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2    $ fanout near 3
xp4  out  c    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6    $ 300 fF spine with edges near 60 ps
xn4  out  c    VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6    $ 300 fF spine with edges near 60 ps

* --------------------------------------------------------------- wire estimate
cwa  a    VSS  2f
cwb  b    VSS  3f
cwc  c    VSS  5f

.ends buffer
