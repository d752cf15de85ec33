clock buffer into the PHY spine at 1.2 and 0.6 GHz
* ==========================================================================
* buffer_tb.sp : duty cycle and power into the spine load
* ==========================================================================

* --------------------------------------------------------------- supplies
vdd    VDD   0  {vdd}
vbuf   VDDB  0  {vdd}

* --------------------------------------------------------------- clocks
* Each pulse source has 60 ps edges and reaches the buffer through two kit
* inverters, so the input edge has the shape of a real gate output.
vfast  fsrc  0  pulse(0 {vdd} 0.2n 60p 60p {0.5/1.2e9 - 60e-12} {1/1.2e9})
xf1    fsrc  0 0 VDD VDD fa   sky130_fd_sc_hd__inv_2
xf2    fa    0 0 VDD VDD fin  sky130_fd_sc_hd__inv_2
vslow  ssrc  0  pulse(0 {vdd} 0.2n 60p 60p {0.5/0.6e9 - 60e-12} {1/0.6e9})
xs1    ssrc  0 0 VDD VDD sa   sky130_fd_sc_hd__inv_2
xs2    sa    0 0 VDD VDD sin  sky130_fd_sc_hd__inv_2

* --------------------------------------------------------------- buffers
* Only the 1.2 GHz buffer sits on VDDB. Its current over 10 ns (exactly
* 12 periods) gives the power.
xfast  fin   fout VDDB 0 buffer
xslow  sin   sout VDD  0 buffer

* --------------------------------------------------------------- spine loads
xfsp   fout  0 0 VDD VDD fspine sky130_fd_sc_hd__clkbuf_16
cfsp   fout  0  300f
xssp   sout  0 0 VDD VDD sspine sky130_fd_sc_hd__clkbuf_16
cssp   sout  0  300f

.option method=trap
.tran 10p 25n 0 10p

.meas tran high_fast   trig v(fout) val={vdd/2} rise=10 targ v(fout) val={vdd/2} fall=10
.meas tran period_fast trig v(fout) val={vdd/2} rise=10 targ v(fout) val={vdd/2} rise=20
.meas tran high_slow   trig v(sout) val={vdd/2} rise=5  targ v(sout) val={vdd/2} fall=5
.meas tran period_slow trig v(sout) val={vdd/2} rise=5  targ v(sout) val={vdd/2} rise=10
.meas tran ibuf avg i(vbuf) from=10n to=20n
.meas tran duty_pct      param='100*high_fast/(period_fast/10)'
.meas tran duty_pct_slow param='100*high_slow/(period_slow/5)'
.meas tran power_uw      param='-ibuf*vdd*1e6'

.end
