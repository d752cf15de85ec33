* ==========================================================================
* cp.spice : split charge pump, 16 steered cells, replica bias
* ==========================================================================

.subckt cp up_a dn_a up_b dn_b
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0
+ ibias out VDD VSS

* ---------------------------------------------------------------- pump code DAC
* ibias enters a diode of 32 units, the DAC returns (16 + pump) units into the
* UP diode, and every cell UP source mirrors a quarter of that.
xnin   ibias   ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2 m=32     ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 32 units, long for matching
xnfix  vbp     ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2 m=16     ad=0.145 as=0.145 pd=1.58 ps=1.58  $ fixed 16 units
xnd0   dac0    ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2          ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 unit
xns0   vbp     pump0   dac0    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, scaled with its unit count
xnd1   dac1    ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2 m=2      ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 2 units
xns1   vbp     pump1   dac1    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, scaled with its unit count
xnd2   dac2    ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2 m=4      ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 4 units
xns2   vbp     pump2   dac2    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, scaled with its unit count
xnd3   dac3    ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2 m=8      ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 8 units
xns3   vbp     pump3   dac3    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, scaled with its unit count
xnd4   dac4    ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.5 l=2 m=16     ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 16 units
xns4   vbp     pump4   dac4    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, scaled with its unit count
xpdio  vbp     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1 m=4        ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four cell sources
xcbp   vbp     VDD                  sky130_fd_pr__cap_mim_m3_1   w=22.4 l=22.4  $ 1 pF, holds vbp against gate kicks

* ---------------------------------------------------------------- replica and DN bias
xrup   rp1     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1 m=4        ad=0.58 as=0.58 pd=4.58 ps=4.58  $ four cell sources, a quarter of one's mismatch against the cells
xrus   rp2     VSS     rp1     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 m=4  ad=0.244 as=0.244 pd=2.26 ps=2.26  $ four select switches
xruo   vrep    VSS     rp2     VDD  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 m=4   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bus gate at 4/16 of its width
xrun   vrep    VDD     rp2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ bus gate at 4/16 of its width
xrdo   vrep    VDD     rn2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ bus gate at 4/16 of its width
xrdp   vrep    VSS     rn2     VDD  sky130_fd_pr__pfet_01v8      w=0.5 l=0.15 m=4   ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bus gate at 4/16 of its width
xrds   rn2     VDD     rn1     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ four select switches
xrdn   rn1     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1 m=4        ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four cell sources, a quarter of one's mismatch against the cells

* error amplifier, vbn moves until vrep equals out
xat    atail   vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one cell of tail current
xap    am      vrep    atail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, input range up to 1.2 V
xan    vbn     out     atail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4 l=0.5          ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, input range up to 1.2 V
xam    am      am      VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
xao    vbn     am      VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mirror load
xcbn   vbn     VSS                  sky130_fd_pr__cap_mim_m3_1   w=22.4 l=22.4  $ 1 pF, dominant pole of the replica loop

* dump follower, keeps the idle buses at the output voltage
* The tail and widths are eight times the first sizing. The output is the
* follower's own diode-connected input, so the idle cells' UP-DN difference
* moves dump by that current over gm, and each bus then steps at the start of
* its pulse, which set the offset of the mismatch samples.
xbt    btail   vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1 m=48       ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 48 cells, dump within mV of out
xbp    bm      out     btail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.5         ad=9.28 as=9.28 pd=64.6 ps=64.6  $ lvt, input range up to 1.2 V
xbn    dump    dump    btail   VDD  sky130_fd_pr__pfet_01v8_lvt  w=32 l=0.5         ad=9.28 as=9.28 pd=64.6 ps=64.6  $ lvt, input range up to 1.2 V
xbm    bm      bm      VSS     VSS  sky130_fd_pr__nfet_01v8      w=8 l=1            ad=2.32 as=2.32 pd=16.6 ps=16.6  $ mirror load
xbo    dump    bm      VSS     VSS  sky130_fd_pr__nfet_01v8      w=8 l=1            ad=2.32 as=2.32 pd=16.6 ps=16.6  $ mirror load
xcdm   dump    VSS                  sky130_fd_pr__cap_mim_m3_1   w=31.6 l=31.6 m=3  $ 6 pF, dump moves 16 mV in a 1 ns pulse

* ---------------------------------------------------------------- pulse inverters
xiuap  upb_a   up_a    VDD     VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ upb_a edges within 100 ps at the bus gates
xiuan  upb_a   up_a    VSS     VSS  sky130_fd_pr__nfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58  $ upb_a edges within 100 ps at the bus gates
xiubp  upb_b   up_b    VDD     VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xiubn  upb_b   up_b    VSS     VSS  sky130_fd_pr__nfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as UP A
xidap  dnb_a   dn_a    VDD     VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A, UP and DN pulses see one load
xidan  dnb_a   dn_a    VSS     VSS  sky130_fd_pr__nfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as UP A, UP and DN pulses see one load
xidbp  dnb_b   dn_b    VDD     VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xidbn  dnb_b   dn_b    VSS     VSS  sky130_fd_pr__nfet_01v8      w=3 l=0.15         ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as UP A

* Each bus's dump PMOS is turned off by a second inverter, after its out PMOS
* is on, as the NMOS pair already switches. The UP buses sit near 1.04 V,
* where their PMOS carry the current, and a dump PMOS on up_a itself let the
* bus float for the first inverter's delay. The charge it stored reached out
* over the next 0.5 ns of a lone pulse. The DN buses get the same stage, so
* that every pulse pin sees one load.
xiudap upd_a   upb_a   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ dump PMOS and 14 fF of wire, 75 ps edges
xiudan upd_a   upb_a   VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dump PMOS and 14 fF of wire, 75 ps edges
xiudbp upd_b   upb_b   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as UP A
xiudbn upd_b   upb_b   VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as UP A
xiddap dnd_a   dnb_a   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as UP A
xiddan dnd_a   dnb_a   VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as UP A
xiddbp dnd_b   dnb_b   VDD     VDD  sky130_fd_pr__pfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as UP A
xiddbn dnd_b   dnb_b   VSS     VSS  sky130_fd_pr__nfet_01v8      w=2 l=0.15         ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as UP A

* ---------------------------------------------------------------- bus steering
* Each bus goes to out during its pulse and to dump otherwise, so the cell
* sources never leave saturation and no cell node swings at the output.
* Transmission gates, because a single device drops up to 0.6 V at 140 uA.
xouan  out     up_a    bus_ua  VSS  sky130_fd_pr__nfet_01v8      w=5.5 l=0.15       ad=1.595 as=1.595 pd=11.6 ps=11.6  $ charge against the PMOS, centres the offset over corners
xouap  out     upb_a   bus_ua  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 40 mV at 140 uA over 0.4 to 1.3 V
xduan  dump    upb_a   bus_ua  VSS  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ narrower than the out gate, a wider one raises the offset
xduap  dump    upd_a   bus_ua  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as the out gate
xoubn  out     up_b    bus_ub  VSS  sky130_fd_pr__nfet_01v8      w=5.5 l=0.15       ad=1.595 as=1.595 pd=11.6 ps=11.6  $ as UP A
xoubp  out     upb_b   bus_ub  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xdubn  dump    upb_b   bus_ub  VSS  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as UP A
xdubp  dump    upd_b   bus_ub  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xodan  out     dn_a    bus_da  VSS  sky130_fd_pr__nfet_01v8      w=5.5 l=0.15       ad=1.595 as=1.595 pd=11.6 ps=11.6  $ as UP A
xodap  out     dnb_a   bus_da  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xddan  dump    dnb_a   bus_da  VSS  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as UP A
xddap  dump    dnd_a   bus_da  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xodbn  out     dn_b    bus_db  VSS  sky130_fd_pr__nfet_01v8      w=5.5 l=0.15       ad=1.595 as=1.595 pd=11.6 ps=11.6  $ as UP A
xodbp  out     dnb_b   bus_db  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A
xddbn  dump    dnb_b   bus_db  VSS  sky130_fd_pr__nfet_01v8      w=4 l=0.15         ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as UP A
xddbp  dump    dnd_b   bus_db  VDD  sky130_fd_pr__pfet_01v8      w=8 l=0.15         ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as UP A

* ---------------------------------------------------------------- offset trim
* A constant leak of (16 - trim) steps of about 39 nA, UP below code 16. Every
* trim device is the same unit, so the zero stays at code 16 over corners.
xtu    tp      ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=2.6       ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 16 steps into the trim diode
xtf    out     ibias   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=2.6       ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 16 steps sunk, as xtu
xtd    tp      tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2 m=16    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ trim diode, 16 units
xtk    out     tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2         ad=0.122 as=0.122 pd=1.42 ps=1.42  $ one step always on
xts0   tl0     tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2         ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 1 step
xtw0   out     trim0   tl0     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off when the bit is set
xts1   tl1     tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2 m=2     ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 2 steps
xtw1   out     trim1   tl1     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off when the bit is set
xts2   tl2     tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2 m=4     ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 4 steps
xtw2   out     trim2   tl2     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off when the bit is set
xts3   tl3     tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2 m=8     ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 8 steps
xtw3   out     trim3   tl3     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off when the bit is set
xts4   tl4     tp      VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=2 m=16    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 16 steps
xtw4   out     trim4   tl4     VDD  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ off when the bit is set

* ---------------------------------------------------------------- unit cells
* sel low steers a cell to path A, sel high to path B
* cell 0
xu0    cu0     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58  $ UP source, 8.7 uA at code 31
xua0   bus_ua  sel0    cu0     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26  $ static, small junctions on the bus
xub0   bus_ub  selb0   cu0     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as xua
xd0    cd0     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58  $ DN source
xda0   bus_da  selb0   cd0     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static, small junctions on the bus
xdb0   bus_db  sel0    cd0     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as xda
xsp0   selb0   sel0    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26  $ select inverter
xsn0   selb0   sel0    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42  $ select inverter
* cell 1, sized as cell 0
xu1    cu1     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua1   bus_ua  sel1    cu1     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub1   bus_ub  selb1   cu1     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd1    cd1     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda1   bus_da  selb1   cd1     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb1   bus_db  sel1    cd1     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp1   selb1   sel1    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn1   selb1   sel1    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 2
xu2    cu2     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua2   bus_ua  sel2    cu2     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub2   bus_ub  selb2   cu2     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd2    cd2     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda2   bus_da  selb2   cd2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb2   bus_db  sel2    cd2     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp2   selb2   sel2    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn2   selb2   sel2    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 3
xu3    cu3     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua3   bus_ua  sel3    cu3     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub3   bus_ub  selb3   cu3     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3    cd3     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda3   bus_da  selb3   cd3     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb3   bus_db  sel3    cd3     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp3   selb3   sel3    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn3   selb3   sel3    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 4
xu4    cu4     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua4   bus_ua  sel4    cu4     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub4   bus_ub  selb4   cu4     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4    cd4     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda4   bus_da  selb4   cd4     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb4   bus_db  sel4    cd4     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp4   selb4   sel4    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn4   selb4   sel4    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 5
xu5    cu5     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua5   bus_ua  sel5    cu5     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub5   bus_ub  selb5   cu5     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd5    cd5     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda5   bus_da  selb5   cd5     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb5   bus_db  sel5    cd5     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp5   selb5   sel5    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn5   selb5   sel5    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 6
xu6    cu6     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua6   bus_ua  sel6    cu6     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub6   bus_ub  selb6   cu6     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd6    cd6     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda6   bus_da  selb6   cd6     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb6   bus_db  sel6    cd6     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp6   selb6   sel6    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn6   selb6   sel6    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 7
xu7    cu7     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua7   bus_ua  sel7    cu7     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub7   bus_ub  selb7   cu7     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd7    cd7     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda7   bus_da  selb7   cd7     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb7   bus_db  sel7    cd7     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp7   selb7   sel7    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn7   selb7   sel7    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 8
xu8    cu8     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua8   bus_ua  sel8    cu8     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub8   bus_ub  selb8   cu8     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd8    cd8     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda8   bus_da  selb8   cd8     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb8   bus_db  sel8    cd8     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp8   selb8   sel8    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn8   selb8   sel8    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 9
xu9    cu9     vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua9   bus_ua  sel9    cu9     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub9   bus_ub  selb9   cu9     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd9    cd9     vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda9   bus_da  selb9   cd9     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb9   bus_db  sel9    cd9     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp9   selb9   sel9    VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn9   selb9   sel9    VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 10
xu10   cu10    vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua10  bus_ua  sel10   cu10    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub10  bus_ub  selb10  cu10    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd10   cd10    vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda10  bus_da  selb10  cd10    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb10  bus_db  sel10   cd10    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp10  selb10  sel10   VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn10  selb10  sel10   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 11
xu11   cu11    vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua11  bus_ua  sel11   cu11    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub11  bus_ub  selb11  cu11    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd11   cd11    vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda11  bus_da  selb11  cd11    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb11  bus_db  sel11   cd11    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp11  selb11  sel11   VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn11  selb11  sel11   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 12
xu12   cu12    vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua12  bus_ua  sel12   cu12    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub12  bus_ub  selb12  cu12    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd12   cd12    vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda12  bus_da  selb12  cd12    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb12  bus_db  sel12   cd12    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp12  selb12  sel12   VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn12  selb12  sel12   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 13
xu13   cu13    vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua13  bus_ua  sel13   cu13    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub13  bus_ub  selb13  cu13    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd13   cd13    vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda13  bus_da  selb13  cd13    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb13  bus_db  sel13   cd13    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp13  selb13  sel13   VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn13  selb13  sel13   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 14
xu14   cu14    vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua14  bus_ua  sel14   cu14    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub14  bus_ub  selb14  cu14    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd14   cd14    vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda14  bus_da  selb14  cd14    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb14  bus_db  sel14   cd14    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp14  selb14  sel14   VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn14  selb14  sel14   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
* cell 15
xu15   cu15    vbp     VDD     VDD  sky130_fd_pr__pfet_01v8      w=2 l=1            ad=0.58 as=0.58 pd=4.58 ps=4.58
xua15  bus_ua  sel15   cu15    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xub15  bus_ub  selb15  cu15    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xd15   cd15    vbn     VSS     VSS  sky130_fd_pr__nfet_01v8      w=1 l=1            ad=0.29 as=0.29 pd=2.58 ps=2.58
xda15  bus_da  selb15  cd15    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb15  bus_db  sel15   cd15    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xsp15  selb15  sel15   VDD     VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15      ad=0.244 as=0.244 pd=2.26 ps=2.26
xsn15  selb15  sel15   VSS     VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
