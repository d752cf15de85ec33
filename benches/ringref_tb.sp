ring reference current against supply and from power-down
* ==========================================================================
* ringref_tb.sp : ring reference current at 1.71 and 1.89 V
* ==========================================================================

* --------------------------------------------------------------- supplies
* Two copies of the reference, one at each end of the supply range, both
* released from power-down at 20 ns through a kit inverter on the corner's
* supply, so each must start itself from the off state.
vdd    VDD   0  {vdd}
vlow   vddl  0  1.71
vhigh  vddh  0  1.89
vpd    pdsrc 0  pwl(0 0 20n 0 20.08n {vdd})
xpd    pdsrc 0 0 VDD VDD pd sky130_fd_sc_hd__inv_2

* --------------------------------------------------------------- references
* Each load is a copy of the ring's bias diode, so iref sits where it does
* in the ring and moves with VDD the same way.
xrefl  pd    irefl vddl 0 ringref
vsl    ringl irefl 0
xdiol  ringl ringl vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40
xrefh  pd    irefh vddh 0 ringref
vsh    ringh irefh 0
xdioh  ringh ringh vddh vddh sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40

.option method=trap
.tran 0.1n 300n

.meas tran iref_171   avg i(vsl) from=250n to=300n
.meas tran iref_189   avg i(vsh) from=250n to=300n
.meas tran iref_ua    param='iref_171*1e6'
.meas tran supply_pct param='(iref_189/iref_171 - 1)*100'

.end
