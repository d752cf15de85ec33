clock buffer into the PHY spine, driven by the ring
* ==========================================================================
* buffer_tb.sp : duty cycle and power into the spine load
* ==========================================================================

* --------------------------------------------------------------- supplies
vdd    VDD   0  {vdd}
vbuf   VDDB  0  {vdd}
vctl   vctl  0  0.85

.include ../cells/ullfracn_edge.spice

* --------------------------------------------------------------- rings
* The fastest and the slowest band at vctl 0.85 V, so the buffer sees the
* ring's own output at both ends of its range at the corner.
xfast  vctl VDD VDD VDD VDD VDD 0 fvco fvcob firef VDD 0 ring
xfref  0    firef VDD 0 ringref
xslow  vctl 0   0   0   0   0   0 svco svcob siref VDD 0 ring
xsref  0    siref VDD 0 ringref

* Clamps hold each ring unbalanced, its rail at 1.3 V, for the operating
* point only, so that the reference starts settled and the ring at once.
bfs1   0 xfast.n1    i=(time > 0) ? 0 : 0.05*(0   - v(xfast.n1))
bfs2   0 xfast.n2    i=(time > 0) ? 0 : 0.05*(1.3 - v(xfast.n2))
bfs3   0 xfast.n3    i=(time > 0) ? 0 : 0.05*(0   - v(xfast.n3))
bfsr   0 xfast.vring i=(time > 0) ? 0 : 0.05*(1.3 - v(xfast.vring))
bss1   0 xslow.n1    i=(time > 0) ? 0 : 0.05*(0   - v(xslow.n1))
bss2   0 xslow.n2    i=(time > 0) ? 0 : 0.05*(1.3 - v(xslow.n2))
bss3   0 xslow.n3    i=(time > 0) ? 0 : 0.05*(0   - v(xslow.n3))
bssr   0 xslow.vring i=(time > 0) ? 0 : 0.05*(1.3 - v(xslow.vring))

* --------------------------------------------------------------- ring loads
* divider at modulus 16, retime pair and wire, as in the analog top
xfdiv  fvco VDD 0 0 0 0 fdiv ffirst VDD 0 divider
xfedge fvco ffirst fdiv_a fdiv_b VDD 0 ullfracn_edge
cfw    fvco 0  15f
xsdiv  svco VDD 0 0 0 0 sdiv sfirst VDD 0 divider
xsedge svco sfirst sdiv_a sdiv_b VDD 0 ullfracn_edge
csw    svco 0  15f

* --------------------------------------------------------------- buffers
* Only the fast buffer sits on VDDB, for its power.
xbfast fvco  fout VDDB 0 buffer
xbslow svco  sout VDD  0 buffer

* --------------------------------------------------------------- spine loads
xfsp   fout  0 0 VDD VDD fspine sky130_fd_sc_hd__clkbuf_16
cfsp   fout  0  300f
xssp   sout  0 0 VDD VDD sspine sky130_fd_sc_hd__clkbuf_16
cssp   sout  0  300f

.option method=trap
.tran 5p 30n 0 5p

* The first fall after 10 ns may come before the first rise, and then the
* high time is one period on from the raw difference.
.meas tran rise_fast   when v(fout)={vdd/2} rise=1 td=10n
.meas tran fall_fast   when v(fout)={vdd/2} fall=1 td=10n
.meas tran period_fast trig v(fout) val={vdd/2} rise=1 td=10n targ v(fout) val={vdd/2} rise=11 td=10n
.meas tran rise_slow   when v(sout)={vdd/2} rise=1 td=10n
.meas tran fall_slow   when v(sout)={vdd/2} fall=1 td=10n
.meas tran period_slow trig v(sout) val={vdd/2} rise=1 td=10n targ v(sout) val={vdd/2} rise=5 td=10n
.meas tran ibuf avg i(vbuf) from=10n to=30n
.meas tran f_fast_ghz    param='10/period_fast*1e-9'
.meas tran f_slow_ghz    param='4/period_slow*1e-9'
.meas tran high_fast     param='fall_fast > rise_fast ? fall_fast - rise_fast : fall_fast - rise_fast + period_fast/10'
.meas tran high_slow     param='fall_slow > rise_slow ? fall_slow - rise_slow : fall_slow - rise_slow + period_slow/4'
.meas tran duty_pct      param='100*high_fast/(period_fast/10)'
.meas tran duty_pct_slow param='100*high_slow/(period_slow/4)'
.meas tran power_uw      param='-ibuf*vdd*1e6'
.meas tran power_uw_per_ghz param='power_uw/f_fast_ghz'

.end
