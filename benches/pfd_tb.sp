pfd pulse widths through zero phase error
* ==========================================================================
* pfd_tb.sp : reset width and up-dn width against phase offset
* ==========================================================================

* ---------------------------------------------------------------- supplies
vdd   VDD 0 {vdd}

* ---------------------------------------------------------------- stimulus
* ref edges every 20 ns from 5 ns. div edges move by 0, 0, +20p, -20p, +1n, 0,
* -1n and 0. The first cycle clears the flops' start-up state, and a zero cycle
* follows each 1 ns step so that the pump recovers before the next reading.
vref  refsrc 0 pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
vdiv  divsrc 0 pwl(0 0
+ 5n 0 5.08n {vdd} 15n {vdd} 15.08n 0
+ 25n 0 25.08n {vdd} 35n {vdd} 35.08n 0
+ 45.02n 0 45.10n {vdd} 55n {vdd} 55.08n 0
+ 64.98n 0 65.06n {vdd} 75n {vdd} 75.08n 0
+ 86n 0 86.08n {vdd} 95n {vdd} 95.08n 0
+ 105n 0 105.08n {vdd} 115n {vdd} 115.08n 0
+ 124n 0 124.08n {vdd} 135n {vdd} 135.08n 0
+ 145n 0 145.08n {vdd} 155n {vdd} 155.08n 0)
rref  refsrc refin 50
rdiv  divsrc divin 50

* reference buffer and a flop-sized div driver
xrb1  refin VSS VSS VDD VDD refb sky130_fd_sc_hd__inv_2
xrb2  refb  VSS VSS VDD VDD ref  sky130_fd_sc_hd__inv_4
xdv1  divin VSS VSS VDD VDD divb sky130_fd_sc_hd__inv_2
xdv2  divb  VSS VSS VDD VDD div  sky130_fd_sc_hd__inv_4
vss   VSS 0 0

* ---------------------------------------------------------------- detectors
xpfda ref div 0 up_a upb_a dn_a dnb_a VDD VSS pfd
xpfdb ref div 0 up_b upb_b dn_b dnb_b VDD VSS pfd

* ---------------------------------------------------------------- pump load
* The real pump at code 16, trim 16, eight cells on each path, with its output
* held at 0.85 V so that the charge of each cycle can be read.
xbias 0 0 0 ibias vnc VDD VSS bias
cvnc  vnc VSS 1p
xcp   up_a dn_a up_b dn_b VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0 VDD 0
+     VDD 0 0 0 0 VDD 0 0 0 0 ibias out VDD VSS cp
vout  out 0 0.85

.tran 5p 165n

* ---------------------------------------------------------------- measures
* pulse widths at the pump pins, path A
.meas tran up0  trig v(up_a) val={vdd/2} rise=1 td=22n  targ v(up_a) val={vdd/2} fall=1 td=22n
.meas tran dn0  trig v(dn_a) val={vdd/2} rise=1 td=22n  targ v(dn_a) val={vdd/2} fall=1 td=22n
.meas tran up1  trig v(up_a) val={vdd/2} rise=1 td=42n  targ v(up_a) val={vdd/2} fall=1 td=42n
.meas tran dn1  trig v(dn_a) val={vdd/2} rise=1 td=42n  targ v(dn_a) val={vdd/2} fall=1 td=42n
.meas tran up2  trig v(up_a) val={vdd/2} rise=1 td=62n  targ v(up_a) val={vdd/2} fall=1 td=62n
.meas tran dn2  trig v(dn_a) val={vdd/2} rise=1 td=62n  targ v(dn_a) val={vdd/2} fall=1 td=62n
.meas tran up3  trig v(up_a) val={vdd/2} rise=1 td=82n  targ v(up_a) val={vdd/2} fall=1 td=82n
.meas tran dn3  trig v(dn_a) val={vdd/2} rise=1 td=82n  targ v(dn_a) val={vdd/2} fall=1 td=82n
.meas tran up4  trig v(up_a) val={vdd/2} rise=1 td=122n targ v(up_a) val={vdd/2} fall=1 td=122n
.meas tran dn4  trig v(dn_a) val={vdd/2} rise=1 td=122n targ v(dn_a) val={vdd/2} fall=1 td=122n

.meas tran reset_pulse_ps     param='min(up0,dn0)*1e12'
.meas tran width_diff_0_ps    param='(up0-dn0)*1e12'
.meas tran width_diff_p20_ps  param='(up1-dn1)*1e12'
.meas tran width_diff_m20_ps  param='(up2-dn2)*1e12'
.meas tran width_diff_p1n_ps  param='(up3-dn3)*1e12'
.meas tran width_diff_m1n_ps  param='(up4-dn4)*1e12'

* charge into out over each cycle, from 2 ns before its reference edge
.meas tran q0  integ i(vout) from=23n  to=43n
.meas tran q1  integ i(vout) from=43n  to=63n
.meas tran q2  integ i(vout) from=63n  to=83n
.meas tran q3  integ i(vout) from=83n  to=103n
.meas tran q3r integ i(vout) from=103n to=123n
.meas tran q4  integ i(vout) from=123n to=143n
.meas tran q4r integ i(vout) from=143n to=163n
.meas tran icp_pulse_ua       param='(q3-q4)/((up3-dn3)-(up4-dn4))*1e6'
.meas tran offset_ps          param='q0/((q3-q4)/((up3-dn3)-(up4-dn4)))*1e12'
.meas tran up_gain_ua         param='(q3-q0)/(up3-dn3)*1e6'
.meas tran dn_gain_ua         param='(q0-q4)/(dn4-up4)*1e6'
.meas tran pulse_mismatch_pct param='200*(up_gain_ua-dn_gain_ua)/(up_gain_ua+dn_gain_ua)'
.meas tran slope_20ps_ua      param='(q1-q2)/((up1-dn1)-(up2-dn2))*1e6'
.meas tran after_up_fc        param='(q3r-q0)*1e15'
.meas tran after_dn_fc        param='(q4r-q0)*1e15'
.end
