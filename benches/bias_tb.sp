bias reference current and vctl preset into the loop filter
* ==========================================================================
* bias_tb.sp : ibias, preset levels under pump current, off leakage
* ==========================================================================

* ---------------------------------------------------------------- supplies
vdd   VDD 0 {vdd}
vss   VSS 0 0

* ---------------------------------------------------------------- controls
* pd falls at 20 ns. Presets 11, 10 and 01 for 1.8 us each from 0.1 us, with
* a release between 11 and 10. Inside each level the pump sources for 0.2 us,
* then sinks for 0.2 us.
vpd   pd      0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpr1  preset1 0 pwl(0 0 0.1u 0 0.1001u {vdd} 1.9u {vdd} 1.9001u 0 2.0u 0 2.0001u {vdd} 3.8u {vdd} 3.8001u 0)
vpr0  preset0 0 pwl(0 0 0.1u 0 0.1001u {vdd} 1.9u {vdd} 1.9001u 0 3.8u 0 3.8001u {vdd})
vua   up_a    0 pwl(0 0 1.2u 0 1.2001u {vdd} 1.4u {vdd} 1.4001u 0 3.1u 0 3.1001u {vdd} 3.3u {vdd} 3.3001u 0 4.9u 0 4.9001u {vdd} 5.1u {vdd} 5.1001u 0)
vda   dn_a    0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.7u {vdd} 1.7001u 0 3.4u 0 3.4001u {vdd} 3.6u {vdd} 3.6001u 0 5.2u 0 5.2001u {vdd} 5.4u {vdd} 5.4001u 0)
vpump pump 0 {vdd}
vtrim trim 0 0

* ---------------------------------------------------------------- bias, pump at code 31, filter
xbias pd preset1 preset0 ibias vctl VDD VSS bias
vib   ibias ibias_cp 0
xcp   up_a dn_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     pump pump pump pump pump VDD trim trim trim trim ibias_cp cpout VDD VSS cp
xflt  cpout vctl VSS filter
.ic v(vctl)=1.2 v(cpout)=1.2 v(xflt.nz)=1.2

* ---------------------------------------------------------------- release charge
* A copy on the C2 capacitor alone, because the filter's own slow C1 would
* hide the charge left by the switch at release.
xrel  pd preset1 preset0 ibias_rl vrel VDD VSS bias
xcrel vrel VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
rbrl  ibias_rl 0 30k

* ---------------------------------------------------------------- off-state leakage
* A second bias block with preset 00 and its vctl forced to the window ends.
xoff1 0 0 0 ibias_o1 vlk1 VDD VSS bias
xoff2 0 0 0 ibias_o2 vlk2 VDD VSS bias
vlk1  vlk1 0 0.5
vlk2  vlk2 0 1.2
rbo1  ibias_o1 0 30k
rbo2  ibias_o2 0 30k

.tran 1n 5.6u

* ---------------------------------------------------------------- measures
* ibias in power-down, 40 to 75 ns after pd falls, and inside the first preset,
* as window averages because trap integration rings on a source current
.meas tran ib_off       avg  i(vib) from=5n to=15n
.meas tran ib_on        avg  i(vib) from=60n to=95n
.meas tran ib_pre       avg  i(vib) from=1.0u to=1.15u
.meas tran ibias_off_na param='ib_off*1e9'
.meas tran ibias_ua     param='ib_on*1e6'
.meas tran ibias_preset_ua param='ib_pre*1e6'

* levels with the pump idle, and the worst departure once 50 ns have passed
* after a pump edge
.meas tran preset11_v   find v(vctl) at=1.15u
.meas tran hi11         max  v(vctl) from=1.25u to=1.4u
.meas tran lo11         min  v(vctl) from=1.55u to=1.7u
.meas tran pk11         max  v(vctl) from=1.2u  to=1.25u
.meas tran preset10_v   find v(vctl) at=3.05u
.meas tran hi10         max  v(vctl) from=3.15u to=3.3u
.meas tran lo10         min  v(vctl) from=3.45u to=3.6u
.meas tran pk10         max  v(vctl) from=3.1u  to=3.15u
.meas tran preset01_v   find v(vctl) at=4.85u
.meas tran hi01         max  v(vctl) from=4.95u to=5.1u
.meas tran lo01         min  v(vctl) from=5.25u to=5.4u
.meas tran pk01         max  v(vctl) from=4.9u  to=4.95u
.meas tran hold11_mv    param='max(hi11-preset11_v, preset11_v-lo11)*1e3'
.meas tran hold10_mv    param='max(hi10-preset10_v, preset10_v-lo10)*1e3'
.meas tran hold01_mv    param='max(hi01-preset01_v, preset01_v-lo01)*1e3'
.meas tran peak_mv      param='max(max(pk11-preset11_v, pk10-preset10_v), pk01-preset01_v)*1e3'

* release of the 11 preset, and leakage of the idle blocks
.meas tran before_off   find v(vrel) at=1.899u
.meas tran after_off    find v(vrel) at=1.95u
.meas tran release_fc   param='(after_off-before_off)*2.5e-12*1e15'
.meas tran lk1          find i(vlk1) at=5.5u
.meas tran lk2          find i(vlk2) at=5.5u
.meas tran leak_0v5_na  param='lk1*1e9'
.meas tran leak_1v2_na  param='lk2*1e9'
.end
