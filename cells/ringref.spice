* ==========================================================================
* ringref.spice : supply-independent reference current of the ring
* ==========================================================================

.subckt ringref pd iref VDD VSS

* --------------------------------------------------------------- core
* xm1 holds its own gate voltage across xr, so the loop settles where
* I = Vgs/R, near 18 uA. The current falls about 13% from -40 to 125 C
* (Vgs a little below its flat point, xr rising 0.5e-3/K), which cancels the
* rise of the current-fed ring at fixed current.
xm1    b     a     VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58        $ sets the temperature slope
xm2    p     b     a     VSS  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=8    $ wide lvt keeps b near 1.4 V
xr     a     VSS   VSS        sky130_fd_pr__res_high_po_0p35 l=33                                                   $ about 31 kohm
xp1    p     p     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=16   $ long and wide, saturated at 1.71 V
xp2    b     p     VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58  m=16   $ copy of xp1

* --------------------------------------------------------------- output
xout   iref  af    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=8    l=2    ad=2.32  as=2.32  pd=16.58 ps=16.58 m=10   $ 10 x xm1, about 180 uA

* --------------------------------------------------------------- output filter
* xout takes its gate from a through xrf, which with xout's own gate
* capacitance puts a pole near 50 kHz. The flicker of xm1, the mirror and xr
* then reaches the ring's current only below that, where the loop removes it.
* xrf carries no current, so af sits at a.
xrf    a     af    VSS        sky130_fd_pr__res_xhigh_po_0p35 l=410                                                $ about 2.5 Mohm, no cap of its own

* --------------------------------------------------------------- start-up
* With no current a is low, st goes high and xst pulls p down until the loop
* carries current and a turns st off again.
xsp    st    a     VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=4    ad=0.12  as=0.12  pd=1.42  ps=1.42         $ weak, xsn wins once a is up
xsn    st    a     VSS   VSS  sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58         $ holds st near 0 V in operation
xst    p     st    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=1    ad=0.12  as=0.12  pd=1.42  ps=1.42         $ kick current only

* --------------------------------------------------------------- filter bypass
* The pole would take some 15 us to settle after pd release, beyond the
* sequencer's 128 reference cycles before band search. xbs shorts xrf while
* pd is high and for about 0.6 us after it falls, until pdd, which xrd
* discharges into xcdd, crosses the threshold of xwp and xwn.
xbs    a     byp   af    VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ lvt to conduct with its source near 0.6 V, small to inject little charge
xqp    pdn   pd    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ logic level only
xqn    pdn   pd    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ logic level only
xpu    pdd   pdn   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ charges xcdd while pd is high
xrd    pdd   dm    VSS        sky130_fd_pr__res_xhigh_po_0p35 l=175                                                $ about 1 Mohm, about 1 us with xcdd
xdd    dm    pdn   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ no current through xrd while pd is high
xcdd   pdd   VSS   sky130_fd_pr__cap_mim_m3_1 w=21 l=21                                                          $ about 0.9 pF
xwp    pdw   pdd   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ squares the slow pdd edge
xwn    pdw   pdd   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ squares the slow pdd edge
xyp    byp   pdw   VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26         $ full-swing gate of xbs
xyn    byp   pdw   VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ full-swing gate of xbs

* --------------------------------------------------------------- power-down
xoa    a     pd    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ pulls a low, but xm2 then carries the mirror's current and a stays above xout's threshold
xos    st    pd    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42         $ keeps the start-up off

* --------------------------------------------------------------- wire estimate
cwa    a     VSS   5f
cwp    p     VSS   5f
cwi    iref  VSS   10f
cwf    af    VSS   5f

.ends ringref
