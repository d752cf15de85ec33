* ==========================================================================
* pfd.spice : phase-frequency detector with delayed reset
* ==========================================================================

.subckt pfd ref div clr up upb dn dnb VDD VSS

* ---------------------------------------------------------------- flops
xfup  ref  VDD rstb VSS VSS VDD VDD qup  sky130_fd_sc_hd__dfrtp_1  $ smallest kit flop, Q sees one inverter
xfdn  div  VDD rstb VSS VSS VDD VDD qdn  sky130_fd_sc_hd__dfrtp_1  $ same as xfup, no A/B or UP/DN skew

* ---------------------------------------------------------------- outputs
xup1  qup  VSS VSS VDD VDD upb          sky130_fd_sc_hd__inv_1    $ drives xup2 only
xdn1  qdn  VSS VSS VDD VDD dnb          sky130_fd_sc_hd__inv_1    $ as xup1

* The pump pins carry about 16 fF of drawn wire beside the pump's gates. The
* kit inv_2, with its 2 um hvt PMOS, rose in 310 ps into the 14 fF of an
* earlier drawing, so the last stage is a pair of standard-vt devices.
xup2p up   upb  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 87 ps rise at the pump's gates
xup2n up   upb  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ fall as fast as the rise
xdn2p dn   dnb  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ as xup2p
xdn2n dn   dnb  VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as xup2n

* ---------------------------------------------------------------- reset
* The AND is taken after the output buffers, so the reset cannot start before
* both pump pins are fully high. That delay alone sets the 0.41 ns overlap.
* clr holds both flops in reset through the same gate, so a cleared detector
* gives no pulse at all.
xrst  up   dn  clr VSS VSS VDD VDD rstb sky130_fd_sc_hd__a21oi_1  $ NMOS pair as the nand2 it replaces

* ---------------------------------------------------------------- wire estimates
cwq1  qup  VSS 1f
cwq2  qdn  VSS 1f
cwrb  rstb VSS 3f
.ends
