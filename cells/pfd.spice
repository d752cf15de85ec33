* ==========================================================================
* pfd.spice : phase-frequency detector with delayed reset
* ==========================================================================

.subckt pfd ref div clr up upb dn dnb VDD VSS

* ---------------------------------------------------------------- flops
xfup  ref  VDD rstb VSS VSS VDD VDD qup  sky130_fd_sc_hd__dfrtp_1  $ smallest kit flop, Q sees one inverter
xfdn  div  VDD rstb VSS VSS VDD VDD qdn  sky130_fd_sc_hd__dfrtp_1  $ same as xfup, no A/B or UP/DN skew

* ---------------------------------------------------------------- outputs
xup1  qup  VSS VSS VDD VDD upb          sky130_fd_sc_hd__inv_1    $ drives xup2 only
xup2  upb  VSS VSS VDD VDD up           sky130_fd_sc_hd__inv_2    $ pump gates, wire and the reset gate
xdn1  qdn  VSS VSS VDD VDD dnb          sky130_fd_sc_hd__inv_1    $ as xup1
xdn2  dnb  VSS VSS VDD VDD dn           sky130_fd_sc_hd__inv_2    $ as xup2

* ---------------------------------------------------------------- reset
* The AND is taken after the output buffers, so the reset cannot start before
* both pump pins are fully high. That delay alone sets the 0.34 ns overlap.
* clr holds both flops in reset through the same gate, so a cleared detector
* gives no pulse at all.
xrst  up   dn  clr VSS VSS VDD VDD rstb sky130_fd_sc_hd__a21oi_1  $ NMOS pair as the nand2 it replaces

* ---------------------------------------------------------------- wire estimates
cwq1  qup  VSS 1f
cwq2  qdn  VSS 1f
cwrb  rstb VSS 3f
.ends
