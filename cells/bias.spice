* ==========================================================================
* bias.spice : pump reference current and vctl preset
* ==========================================================================

.subckt bias pd preset1 preset0 ibias vctl VDD VSS

* ---------------------------------------------------------------- control
xpdp   pdb     pd      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15    ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control
xpdn   pdb     pd      VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control
xp0p   p0b     preset0 VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15    ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control
xp0n   p0b     preset0 VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control
xp1p   p1b     preset1 VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15    ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static control
xp1n   p1b     preset1 VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static control

* ---------------------------------------------------------------- reference divider
* Taps at 0.25, 0.425 and 0.6 V for a 1.8 V supply, half the preset levels.
xrd    VDD     t12     VSS          sky130_fd_pr__res_xhigh_po_0p35 l=20.8            $ 120 kohm
xrc    t12     t085    VSS          sky130_fd_pr__res_xhigh_po_0p35 l=3.074           $ 17.5 kohm
xrb    t085    t05     VSS          sky130_fd_pr__res_xhigh_po_0p35 l=3.074           $ 17.5 kohm
xra    t05     rbot    VSS          sky130_fd_pr__res_xhigh_po_0p35 l=4.3             $ 25 kohm
xren   rbot    pdb     VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ under 0.1% of the string

* ---------------------------------------------------------------- pump reference
* The amplifier sets pbias so that xpm forces the t085 tap across xrset, of
* the loop filter's R1 type. ibias R1 then follows the supply, not the
* resistor corner.
xit    itail   t12     VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 6 uA from the divider, starts alone
xia    im      ifb     itail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for 0.41 V inputs
xib    pbias   t085    itail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for 0.41 V inputs
xim    im      im      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=1          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, near the output level
xio    pbias   im      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=1          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, near the output level
xpm    ifb     pbias   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=1 m=2      ad=1.16 as=1.16 pd=8.58 ps=8.58  $ high Vt keeps pbias inside the amplifier range
xrset  ifb     VSS     VSS          sky130_fd_pr__res_high_po_1p41  l=72.6            $ 17.2 kohm
xpo    ibias   pbias   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=1 m=2      ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ibias out, 1:1 with xpm
xpu    pbias   pdb     VDD     VDD  sky130_fd_pr__pfet_01v8      w=1 l=0.15       ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off when pd is set

* ---------------------------------------------------------------- preset level
xm12   tsel    preset0 t12     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ gate input only
xm08   tsel    p0b     t085    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ gate input only
xmhi   tref    preset1 tsel    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ gate input only
xmlo   tref    p1b     t05     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ gate input only

* ---------------------------------------------------------------- preset driver
* vctl is sensed through a 1:2 divider so that the lvt pair sees 0.25 to
* 0.6 V. The divider is open at its foot while the preset is off.
xrs1   vctl    vsense  VSS          sky130_fd_pr__res_xhigh_po_0p35 l=17.3            $ 100 kohm
xrs2   vsense  sbot    VSS          sky130_fd_pr__res_xhigh_po_0p35 l=17.3            $ 100 kohm
xse0   sbot    preset0 VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ratio error under 0.2%
xse1   sbot    preset1 VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ ratio error under 0.2%
xvt    vtail   pbias   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of ibias, sets the hold bandwidth
xva    vm      vsense  vtail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for 0.25 to 0.6 V inputs
xvb    vg      tref    vtail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=1          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt for 0.25 to 0.6 V inputs
xvm    vm      vm      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=1          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, near the output level
xvo    vg      vm      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2 l=1          ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, near the output level
xdn    vctl    vg      VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=32 l=0.5       ad=9.28 as=9.28 pd=64.6 ps=64.6  $ lvt and wide, gate stays under 0.7 V
xdp    vctl    pbias   dsrc    VDD  sky130_fd_pr__pfet_01v8      w=10 l=0.5 m=4   ad=2.9 as=2.9 pd=20.6 ps=20.6  $ short, to keep pbias light, 10 ibias
xde0   dsrc    p0b     VDD     VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15       ad=2.32 as=2.32 pd=16.6 ps=16.6  $ enable, carries the preset source
xde1   dsrc    p1b     VDD     VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15       ad=2.32 as=2.32 pd=16.6 ps=16.6  $ enable, carries the preset source
xdc0   vg      p0b     dcl     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp while the preset is off
xdc1   dcl     p1b     VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp while the preset is off
xdc2   vg      pd      VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ clamp in power-down
xcc    vg      vctl                 sky130_fd_pr__cap_mim_m3_1   w=10 l=10         $ 0.2 pF Miller

* ---------------------------------------------------------------- wire estimates
cwib   ibias  VSS 20f   $ reference run to the pump
cwvc   vctl   VSS 10f
cwtr   tref   VSS 2f
cwpb   pbias  VDD 5f
.ends
