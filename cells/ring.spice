* ==========================================================================
* ring.spice : current-starved ring oscillator with MIM band bank
* ==========================================================================

.subckt ring vctl band3 band2 band1 band0 pd out outb VDD VSS

* --------------------------------------------------------------- power-down
xpdp   pdb  pd    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ logic level only
xpdn   pdb  pd    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ logic level only

* --------------------------------------------------------------- bias
* The floor device keeps current in the mirror at any vctl, so the ring
* always runs and always starts.
xvi    vbp  vctl  vdg  VSS  sky130_fd_pr__nfet_01v8_lvt w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58        $ 16 um2 for flicker, low Vt for gain at 0.5 V
xrd    vdg  ven   VSS       sky130_fd_pr__res_high_po_0p35 l=2.5                                                  $ degeneration straightens f(vctl)
xfl    vbp  VDD   ven  VSS  sky130_fd_pr__nfet_01v8     w=1.5  l=2    ad=0.435 as=0.435 pd=3.58  ps=3.58         $ frequency floor, about 80% of the top
xen    ven  pdb   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58         $ switch, a few mV drop
xdio   vbp  vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ keeps vbp above 0.7 V at 1.2 V vctl
xpm    vbn  vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ copy of xdio
xndio  vbn  vbn   VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58  m=4    $ 1:6 into the starving nfets
xpoff  vbp  pdb   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ off-state clamp only
xnoff  vbn  pd    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ off-state clamp only

* --------------------------------------------------------------- stage 1
xip1   n1   n3    vp1  VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ Lmin, the ring stalls near 1.6 GHz at 0.3 um
xin1   n1   n3    vn1  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ Lmin, balances xip1
xsp1   vp1  vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=24   $ long for flicker, 6x xdio
xsn1   vn1  vbn   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=12   $ long for flicker, 6x xndio
xtp1   t1   n1    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ same tap on every node
xtn1   t1   n1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ same tap on every node
xdp1   d1   n1    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ dummy of the outb driver
xdn1   d1   n1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ dummy of the outb driver
xcf1   n1   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                                              $ fixed load, sets the band step
xc1_0  n1   k1_0  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1                                                      $ unit, about 13 fF
xc1_1  n1   k1_1  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
xc1_2  n1   k1_2  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
xc1_3  n1   k1_3  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
xs1_0  k1_0 bn0   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ Q above 20 at 1.2 GHz
xs1_1  k1_1 bn1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2    $ scaled with the cap
xs1_2  k1_2 bn2   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4    $ scaled with the cap
xs1_3  k1_3 bn3   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8    $ scaled with the cap
cw1    n1   VSS   5f
cwp1   vp1  VSS   3f
cwn1   vn1  VSS   3f

* --------------------------------------------------------------- stage 2
xip2   n2   n1    vp2  VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ as stage 1
xin2   n2   n1    vn2  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ as stage 1
xsp2   vp2  vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=24   $ as stage 1
xsn2   vn2  vbn   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=12   $ as stage 1
xtp2   t2   n2    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ same tap on every node
xtn2   t2   n2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ same tap on every node
xdp2   d2   n2    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ dummy of the outb driver
xdn2   d2   n2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ dummy of the outb driver
xcf2   n2   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2_0  n2   k2_0  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
xc2_1  n2   k2_1  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
xc2_2  n2   k2_2  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
xc2_3  n2   k2_3  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
xs2_0  k2_0 bn0   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xs2_1  k2_1 bn1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2    $ as stage 1
xs2_2  k2_2 bn2   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4    $ as stage 1
xs2_3  k2_3 bn3   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8    $ as stage 1
cw2    n2   VSS   5f
cwp2   vp2  VSS   3f
cwn2   vn2  VSS   3f

* --------------------------------------------------------------- stage 3
xip3   n3   n2    vp3  VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ as stage 1
xin3   n3   n2    vn3  VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ as stage 1
xsp3   vp3  vbp   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=24   $ as stage 1
xsn3   vn3  vbn   VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=12   $ as stage 1
xtp3   t3   n3    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ first stage of the out taper
xtn3   t3   n3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ first stage of the out taper
xcf3   n3   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3_0  n3   k3_0  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=1
xc3_1  n3   k3_1  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
xc3_2  n3   k3_2  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
xc3_3  n3   k3_3  sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
xs3_0  k3_0 bn0   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xs3_1  k3_1 bn1   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2    $ as stage 1
xs3_2  k3_2 bn2   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4    $ as stage 1
xs3_3  k3_3 bn3   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8    $ as stage 1
cw3    n3   VSS   5f
cwp3   vp3  VSS   3f
cwn3   vn3  VSS   3f

* --------------------------------------------------------------- rest state
* With pd high both mirrors are off. n1 is held high and n2 and n3 low, and
* no device fights another. On release n3 is wrong and the ring starts.
xr1    n1   pdb   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ holds a floating node only
xr2    n2   pd    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ holds a floating node only
xr3    n3   pd    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ holds a floating node only

* --------------------------------------------------------------- band decode
* A set band bit removes its capacitors, so code 15 is the fastest band.
xbp0   bn0  band0 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn0   bn0  band0 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp1   bn1  band1 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn1   bn1  band1 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp2   bn2  band2 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn2   bn2  band2 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp3   bn3  band3 VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn3   bn3  band3 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive

* --------------------------------------------------------------- outputs
xop    out  t3    VDD  VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58         $ 25 fF with edges near 40 ps
xon    out  t3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ 25 fF with edges near 40 ps
xobp   outb n3    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ 10 fF, one stage for skew
xobn   outb n3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ 10 fF, one stage for skew
cwo    out  VSS   4f
cwob   outb VSS   4f
cwb    vbp  VSS   10f
cwbn   vbn  VSS   10f

.ends ring
