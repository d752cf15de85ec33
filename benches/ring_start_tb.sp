ring start-up from rest at both ends of the range
* ==========================================================================
* ring_start_tb.sp : time to the tenth edge after pd release
* ==========================================================================

* --------------------------------------------------------------- supplies
vdd    VDD   0  {vdd}
vlow   vlow  0  0.5
vhigh  vhigh 0  1.2

* --------------------------------------------------------------- power-down
* pd is held high through the operating point and falls at 2 ns through a
* kit inverter, so the ring starts from its rest state with a real edge.
vpd    pdsrc 0  pwl(0 0 2n 0 2.08n {vdd})
xpd    pdsrc 0 0 VDD VDD pd sky130_fd_sc_hd__inv_2

* --------------------------------------------------------------- rings
xlow   vlow  0   0   0   0   0   pd outl outbl irefl VDD 0 ring
xrefl  pd    irefl VDD 0 ringref
xhigh  vhigh VDD VDD VDD VDD VDD pd outh outbh irefh VDD 0 ring
xrefh  pd    irefh VDD 0 ringref

* --------------------------------------------------------------- loads
cdivl  outl  0  10f
cretl  outl  0  8f
cbufl  outl  0  7f
cobl   outbl 0  10f
cdivh  outh  0  10f
creth  outh  0  8f
cbufh  outh  0  7f
cobh   outbh 0  10f

.option method=trap
.tran 10p 150n 0 10p

.meas tran t_low  trig v(pd) val={vdd/2} fall=1 targ v(outl) val={vdd/2} rise=10
.meas tran t_high trig v(pd) val={vdd/2} fall=1 targ v(outh) val={vdd/2} rise=10
.meas tran start_ns_low  param='t_low*1e9'
.meas tran start_ns_high param='t_high*1e9'

.end
