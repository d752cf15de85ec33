ring reference current against supply and from power-down
* ==========================================================================
* ringref_tb.sp : ring reference current at 1.71 and 1.89 V
* ==========================================================================

* --------------------------------------------------------------- supply
vdd    VDD   0  {vdd}

* --------------------------------------------------------------- power-down
* pd falls at 20 ns through a kit inverter, so the reference must start
* itself from the off state.
vpd    pdsrc 0  pwl(0 0 20n 0 20.08n {vdd})
xpd    pdsrc 0 0 VDD VDD pd sky130_fd_sc_hd__inv_2

* --------------------------------------------------------------- reference
* The load is a copy of the ring's bias diode, so iref sits where it does in
* the ring and moves with VDD the same way.
xref   pd    iref  VDD 0 ringref
vsense ring  iref  0
xdio   ring  ring  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=40

.option method=trap
.dc vdd 1.71 1.89 0.09
.tran 0.1n 300n

.meas dc   iref_171   find i(vsense) at=1.71
.meas dc   iref_189   find i(vsense) at=1.89
.meas dc   iref_ua    param='iref_171*1e6'
.meas dc   supply_pct param='(iref_189/iref_171 - 1)*100'
.meas tran iref_end   avg  i(vsense) from=250n to=300n
.meas tran start_ua   param='iref_end*1e6'

.end
