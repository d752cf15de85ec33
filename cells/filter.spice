* ==========================================================================
* filter.spice : passive third-order loop filter
* ==========================================================================

.subckt filter in vctl VSS

* zero: R1 and C1
xr1  in   nz   VSS  sky130_fd_pr__res_high_po_1p41 l=24.85          $ 6 kohm, same type as the pump reference
xc1  nz   VSS       sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=66      $ 66 x 1.82 pF = 120 pF

* first pole: C2
xc2  in   VSS       sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=1   $ 2.5 pF

* third-order pole: R3 and C3, ring gate load adds to C3
xr3  in   vctl VSS  sky130_fd_pr__res_high_po_1p41 l=33.53          $ 8 kohm
xc3  vctl VSS       sky130_fd_pr__cap_mim_m3_1 w=11.05 l=11.05 m=1 $ 0.25 pF

* wire estimate
cw1  in   VSS  20f                                                   $ pump output run to the bank
cw2  vctl VSS  10f                                                   $ vctl run to the ring
.ends
