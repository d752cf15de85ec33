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
xtp1   t1    n1    vring vring sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ on the rail, trips mid-swing as the stages do
xtn1   t1    n1    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ same tap on every node
xdp1   d1    n1    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ dummy of the outb driver
xdn1   d1    n1    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ dummy of the outb driver
xcf1   n1    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25                                                          $ fixed load, sets the top band at ss
xca1_0 n1    ka1_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                          $ unit, about 5.8 fF, 6% of the top band's load
xca1_1 n1    ka1_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2                                                      $ binary weight
xca1_2 n1    ka1_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=4                                                      $ binary weight
xca1_3 n1    ka1_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=8                                                      $ binary weight
xcb1_0 n1    kb1_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                          $ second bank, doubles the step below band 16
xcb1_1 n1    kb1_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2                                                      $ binary weight
xcb1_2 n1    kb1_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=4                                                      $ binary weight
xcb1_3 n1    kb1_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=8                                                      $ binary weight
xcm1   n1    km1   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=17                                                     $ band4, 17 units so that 15 to 16 is a step like its neighbours
xsa1_0 ka1_0 bn0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88         $ Q above 15 at 1.2 GHz
xsa1_1 ka1_1 bn1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=2    $ scaled with the cap
xsa1_2 ka1_2 bn2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=4    $ scaled with the cap
xsa1_3 ka1_3 bn3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=8    $ scaled with the cap
xsb1_0 kb1_0 bl0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88         $ scaled with the cap
xsb1_1 kb1_1 bl1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=2    $ scaled with the cap
xsb1_2 kb1_2 bl2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=4    $ scaled with the cap
xsb1_3 kb1_3 bl3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=8    $ scaled with the cap
xsm1   km1   bn4   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=17   $ scaled with the cap
cw1    n1    VSS   5f

* --------------------------------------------------------------- stage 2
xip2   n2    n1    vring vring sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ as stage 1
xin2   n2    n1    VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ as stage 1
xtp2   t2    n2    vring vring sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xtn2   t2    n2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ as stage 1
xdp2   d2    n2    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ as stage 1
xdn2   d2    n2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ as stage 1
xcf2   n2    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25                                                          $ as stage 1
xca2_0 n2    ka2_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                          $ as stage 1
xca2_1 n2    ka2_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2                                                      $ as stage 1
xca2_2 n2    ka2_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=4                                                      $ as stage 1
xca2_3 n2    ka2_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=8                                                      $ as stage 1
xcb2_0 n2    kb2_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                          $ as stage 1
xcb2_1 n2    kb2_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2                                                      $ as stage 1
xcb2_2 n2    kb2_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=4                                                      $ as stage 1
xcb2_3 n2    kb2_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=8                                                      $ as stage 1
xcm2   n2    km2   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=17                                                     $ as stage 1
xsa2_0 ka2_0 bn0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88         $ as stage 1
xsa2_1 ka2_1 bn1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=2    $ as stage 1
xsa2_2 ka2_2 bn2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=4    $ as stage 1
xsa2_3 ka2_3 bn3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=8    $ as stage 1
xsb2_0 kb2_0 bl0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88         $ as stage 1
xsb2_1 kb2_1 bl1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=2    $ as stage 1
xsb2_2 kb2_2 bl2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=4    $ as stage 1
xsb2_3 kb2_3 bl3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=8    $ as stage 1
xsm2   km2   bn4   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=17   $ as stage 1
cw2    n2    VSS   5f

* --------------------------------------------------------------- stage 3
xip3   n3    n2    vring vring sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=4    $ as stage 1
xin3   n3    n2    VSS   VSS  sky130_fd_pr__nfet_01v8      w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  m=2    $ as stage 1
xtp3   t3    n3    vring vring sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ first stage of the out chain
xtn3   t3    n3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ first stage of the out chain
xcf3   n3    VSS   sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25                                                          $ as stage 1
xca3_0 n3    ka3_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                          $ as stage 1
xca3_1 n3    ka3_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2                                                      $ as stage 1
xca3_2 n3    ka3_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=4                                                      $ as stage 1
xca3_3 n3    ka3_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=8                                                      $ as stage 1
xcb3_0 n3    kb3_0 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55                                                          $ as stage 1
xcb3_1 n3    kb3_1 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=2                                                      $ as stage 1
xcb3_2 n3    kb3_2 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=4                                                      $ as stage 1
xcb3_3 n3    kb3_3 sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=8                                                      $ as stage 1
xcm3   n3    km3   sky130_fd_pr__cap_mim_m3_1 w=1.55 l=1.55 m=17                                                     $ as stage 1
xsa3_0 ka3_0 bn0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88         $ as stage 1
xsa3_1 ka3_1 bn1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=2    $ as stage 1
xsa3_2 ka3_2 bn2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=4    $ as stage 1
xsa3_3 ka3_3 bn3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=8    $ as stage 1
xsb3_0 kb3_0 bl0   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88         $ as stage 1
xsb3_1 kb3_1 bl1   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=2    $ as stage 1
xsb3_2 kb3_2 bl2   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=4    $ as stage 1
xsb3_3 kb3_3 bl3   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=8    $ as stage 1
xsm3   km3   bn4   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15 ad=0.19  as=0.19  pd=1.88  ps=1.88  m=17   $ as stage 1
cw3    n3    VSS   5f

* --------------------------------------------------------------- rest state
* xr1 holds n1 low and xpoff pulls iref up while pd is high, but neither
* stops the ring: ringref keeps sinking current from iref, so xsrc keeps
* feeding the rail and the ring keeps running.
xr1    n1    pd    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ holds one node only

* --------------------------------------------------------------- band decode
* A set band bit removes its capacitors, so code 31 is the fastest band.
* The second bank follows band3 to band0 only while band4 is low, so the
* bands below 16, which carry a larger load, take steps twice as large in
* capacitance. That keeps every step of frequency near 6% or less.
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

xlp0   lm0   band4 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ bl = band4 nor band0
xlq0   bl0   band0 lm0   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ static gate drive
xln0   bl0   band0 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xlm0   bl0   band4 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ static gate drive
xlp1   lm1   band4 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ as bit 0
xlq1   bl1   band1 lm1   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ as bit 0
xln1   bl1   band1 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ as bit 0
xlm1   bl1   band4 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ as bit 0
xlp2   lm2   band4 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ as bit 0
xlq2   bl2   band2 lm2   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ as bit 0
xln2   bl2   band2 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ as bit 0
xlm2   bl2   band4 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ as bit 0
xlp3   lm3   band4 VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ as bit 0
xlq3   bl3   band3 lm3   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ as bit 0
xln3   bl3   band3 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ as bit 0
xlm3   bl3   band4 VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ as bit 0

* --------------------------------------------------------------- outputs
* t3 swings only to the rail, so the stage that lifts it to VDD has an hvt
* PMOS that stays off at the rail and a narrow NMOS, whose width sets the
* duty of out and clk_out near 50%. The chain is even, so out keeps the
* phase of n3: with out in antiphase, device bypass in the tuning benches
* stalls the ring at low vctl, which full evaluation does not show.
xup    ls    t3    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58         $ off with the rail at its gate
xun    ls    t3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=1.2  l=0.15 ad=0.35  as=0.35  pd=2.98  ps=2.98         $ duty near 50% at 0.6 and 1.2 GHz
xip    lsb   ls    VDD   VDD  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58         $ fanout near 3
xin    lsb   ls    VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ fanout near 3
xop    out   lsb   VDD   VDD  sky130_fd_pr__pfet_01v8      w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  m=2    $ divider, three retime clocks and the buffer
xon    out   lsb   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  m=2    $ divider, three retime clocks and the buffer
xobp   outb  n3    VDD   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58         $ 10 fF, one stage for skew
xobn   outb  n3    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58         $ 10 fF, one stage for skew
cwls   ls    VSS   2f
cwlsb  lsb   VSS   2f
cwo    out   VSS   4f
cwob   outb  VSS   4f
cwb    iref  VSS   10f
cwr    vring VSS   10f

.ends ring
