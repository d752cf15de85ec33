cp currents against the output voltage, with the bias block
* ==========================================================================
* cp_tb.sp : UP and DN current, pump code span and trim step
* ==========================================================================

* ---------------------------------------------------------------- supplies
vdd   VDD 0 {vdd}
vss   VSS 0 0

* ---------------------------------------------------------------- controls
* Every select line shares one source, so all 16 cells move together.
vua   up_a  0 0
vda   dn_a  0 0
vub   up_b  0 0
vdb   dn_b  0 0
vsel  sel   0 0
vp4   pump4 0 {vdd}
vp3   pump3 0 0
vp2   pump2 0 0
vp1   pump1 0 0
vp0   pump0 0 0
vt4   trim4 0 {vdd}
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0

* ---------------------------------------------------------------- pump and bias
xbias 0 0 0 ibias vnc VDD VSS bias
xcp   up_a dn_a up_b dn_b sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+     pump4 pump3 pump2 pump1 pump0 trim4 trim3 trim2 trim1 trim0 ibias out VDD VSS cp
vout  out 0 0.85
cvnc  vnc 0 1p

.control
op
let supply = v(VDD)
set vddval = "$&supply"
set worst = 0

* ---------------------------------------------------------------- UP and DN, path A and B
foreach code 0 1
  if $code = 0
    alter vsel dc=0
    set path = a
  else
    alter vsel dc=$vddval
    set path = b
  end
  alter vu$path dc=$vddval
  dc vout 0.4 1.3 0.05
  let up = i(vout)
  set upplot = $curplot
  alter vu$path dc=0
  alter vd$path dc=$vddval
  dc vout 0.4 1.3 0.05
  let up = {$upplot}.up
  let dn = -i(vout)
  alter vd$path dc=0
  let vo = v(out)
  let mm = 200*abs(up - dn)/(up + dn)
  let window = (vo gt 0.599) and (vo lt 1.101)
  let mmwin = vecmax(mm*window)
  if mmwin gt $worst
    set worst = "$&mmwin"
  end
  foreach level 400 600 850 1100 1300
    let index = floor(($level/1000 - 0.4)/0.05 + 0.5)
    let upl = up[index]*1e6
    let dnl = dn[index]*1e6
    echo "up_{$path}_ua_{$level}mv = $&upl"
    echo "dn_{$path}_ua_{$level}mv = $&dnl"
  end
end
echo "mismatch_pct_max = $worst"

* ---------------------------------------------------------------- code 16 at 0.85 V
alter vsel dc=0
alter vua dc=$vddval
op
let upnow = i(vout)
set icpup = "$&upnow"
alter vua dc=0
alter vda dc=$vddval
op
let icp16 = ($icpup - i(vout))/2
set icp = "$&icp16"
alter vda dc=0
let upprint = $icpup*1e6
let dnprint = -i(vout)*1e6
let print16 = icp16*1e6
echo "up_ua = $&upprint"
echo "dn_ua = $&dnprint"
echo "icp_code16_ua = $&print16"

* ---------------------------------------------------------------- pump code span
alter vp4 dc=0
alter vua dc=$vddval
op
let icp0 = i(vout)*1e6
echo "icp_code0_ua = $&icp0"
alter vp4 dc=$vddval
alter vp3 dc=$vddval
alter vp2 dc=$vddval
alter vp1 dc=$vddval
alter vp0 dc=$vddval
op
let icp31 = i(vout)*1e6
echo "icp_code31_ua = $&icp31"
alter vua dc=0
alter vp3 dc=0
alter vp2 dc=0
alter vp1 dc=0
alter vp0 dc=0

* ---------------------------------------------------------------- trim
* Net leak with both paths idle, at codes 16, 0 and 31. A step is the leak
* over 16 codes as a share of Icp, times the 20 ns reference period.
op
let now = i(vout)
set leak16 = "$&now"
alter vt4 dc=0
op
let now = i(vout)
set leak0 = "$&now"
alter vt4 dc=$vddval
alter vt3 dc=$vddval
alter vt2 dc=$vddval
alter vt1 dc=$vddval
alter vt0 dc=$vddval
op
let leak31 = i(vout)
let step = ($leak0 - leak31)/31/$icp*20e-9*1e12
let zero = $leak16/$icp*20e-9*1e12
let span0 = $leak0/$icp*20e-9*1e12
let span31 = leak31/$icp*20e-9*1e12
echo "trim_step_ps = $&step"
echo "trim_zero_ps = $&zero"
echo "trim_code0_ps = $&span0"
echo "trim_code31_ps = $&span31"
.endc
.end
