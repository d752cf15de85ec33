* ==========================================================================
* ring.spice : current-fed ring oscillator with MIM band bank
* ==========================================================================

.subckt ring vctl band4 band3 band2 band1 band0 pd out outb iref VDD VSS

* --------------------------------------------------------------- power-down
xpdp   pdb   pd    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ logic level only
xpdn   pdb   pd    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ logic level only

* --------------------------------------------------------------- bias
* The ring runs from a current, not a supply. vctl adds a degenerated
* current to the reference current that ringref sinks from iref, and xsrc
* feeds 2.6 times the sum into the rail, whose voltage the inverters set
* themselves. Neither the current nor the swing follows VDD.
xvi    iref  vctl  vdg   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58        $ 16 um2 for flicker, flat with temperature at 0.85 V
xrd    vdg   ven   VSS        sky130_fd_pr__res_high_po_0p35 l=2                                                    $ Kvco/f near 0.4/V
xen    ven   pdb   VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58         $ switch, a few mV drop
xdio   iref  iref  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=40   $ long for flicker
xsrc   vring iref  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=104  $ 2.6 x xdio, wide to stay saturated at 1.71 V
xpoff  iref  pdb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ off-state clamp only
xcd    vring VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4                                                          $ 3.2 pF, rail ripple under 0.1 V

* --------------------------------------------------------------- stage 1
xip1   n1    n3    vring vring sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ Lmin, keeps the rail near 1.3 V
xin1   n1    n3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ balances xip1
xtp1   t1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ hvt, off while its gate is at the rail
xtn1   t1    n1    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ same tap on every node
xdp1   d1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ dummy of the outb driver
xdn1   d1    n1    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ dummy of the outb driver
xcf1   n1    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4                                                             $ fixed load, sets the top band
xc1_0  n1    k1_0  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95                                                       $ unit, about 8.5 fF
xc1_1  n1    k1_1  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=2
xc1_2  n1    k1_2  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=4
xc1_3  n1    k1_3  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=8
xc1_4  n1    k1_4  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=16
xs1_0  k1_0  bn0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ Q above 15 at 1.2 GHz
xs1_1  k1_1  bn1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2    $ scaled with the cap
xs1_2  k1_2  bn2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4    $ scaled with the cap
xs1_3  k1_3  bn3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8    $ scaled with the cap
xs1_4  k1_4  bn4   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=16   $ scaled with the cap
cw1    n1    VSS   5f

* --------------------------------------------------------------- stage 2
xip2   n2    n1    vring vring sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ as stage 1
xin2   n2    n1    VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ as stage 1
xtp2   t2    n2    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xtn2   t2    n2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ as stage 1
xdp2   d2    n2    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xdn2   d2    n2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ as stage 1
xcf2   n2    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc2_0  n2    k2_0  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=1
xc2_1  n2    k2_1  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=2
xc2_2  n2    k2_2  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=4
xc2_3  n2    k2_3  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=8
xc2_4  n2    k2_4  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=16
xs2_0  k2_0  bn0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xs2_1  k2_1  bn1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2    $ as stage 1
xs2_2  k2_2  bn2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4    $ as stage 1
xs2_3  k2_3  bn3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8    $ as stage 1
xs2_4  k2_4  bn4   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=16   $ as stage 1
cw2    n2    VSS   5f

* --------------------------------------------------------------- stage 3
xip3   n3    n2    vring vring sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ as stage 1
xin3   n3    n2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ as stage 1
xtp3   t3    n3    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ first stage of the out taper
xtn3   t3    n3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ first stage of the out taper
xcf3   n3    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
xc3_0  n3    k3_0  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=1
xc3_1  n3    k3_1  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=2
xc3_2  n3    k3_2  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=4
xc3_3  n3    k3_3  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=8
xc3_4  n3    k3_4  sky130_fd_pr__cap_mim_m3_1 w=1.95 l=1.95 m=16
xs3_0  k3_0  bn0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xs3_1  k3_1  bn1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=2    $ as stage 1
xs3_2  k3_2  bn2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=4    $ as stage 1
xs3_3  k3_3  bn3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=8    $ as stage 1
xs3_4  k3_4  bn4   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  m=16   $ as stage 1
cw3    n3    VSS   5f

* --------------------------------------------------------------- rest state
* With pd high the rail source is off and n1 is held low, so the rail drains
* through xip1 and no device fights another. On release n2 follows the rail
* up, n3 stays low and n1 is wrong, so the ring starts.
xr1    n1    pd    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ holds one node only

* --------------------------------------------------------------- band decode
* A set band bit removes its capacitors, so code 31 is the fastest band.
xbp0   bn0   band0 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn0   bn0   band0 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp1   bn1   band1 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn1   bn1   band1 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp2   bn2   band2 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn2   bn2   band2 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp3   bn3   band3 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn3   bn3   band3 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xbp4   bn4   band4 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xbn4   bn4   band4 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive

* --------------------------------------------------------------- outputs
xop    out   t3    VDD   VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58         $ divider, three retime clocks and the buffer
xon    out   t3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58         $ divider, three retime clocks and the buffer
xobp   outb  n3    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ 10 fF, one stage for skew
xobn   outb  n3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ 10 fF, one stage for skew
cwo    out   VSS   4f
cwob   outb  VSS   4f
cwb    iref  VSS   10f
cwr    vring VSS   10f

.ends ring
