divider counts, first-cell delay and power
* ==========================================================================
* divider_tb.sp : counts, first-cell delay and power
* ==========================================================================

* --------------------------------------------------------------------------
* supplies and clock
* --------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vdiv  VDIV  0     {vdd}
vsrc  src   0     pulse(0 {vdd} 0.2n 60p 60p 203p 526p)
xdrv  src   0     0     VDD   VDD   clk   sky130_fd_sc_hd__clkinv_4

* --------------------------------------------------------------------------
* modulus, set from the control block
* --------------------------------------------------------------------------
* Each source holds the complement of its bit because a kit inverter
* stands in for the logic's output stage.
vm4   m4b   0     0
vm3   m3b   0     0
vm2   m2b   0     0
vm1   m1b   0     0
vm0   m0b   0     0
xi4   m4b   0     0     VDD   VDD   mod4  sky130_fd_sc_hd__inv_1
xi3   m3b   0     0     VDD   VDD   mod3  sky130_fd_sc_hd__inv_1
xi2   m2b   0     0     VDD   VDD   mod2  sky130_fd_sc_hd__inv_1
xi1   m1b   0     0     VDD   VDD   mod1  sky130_fd_sc_hd__inv_1
xi0   m0b   0     0     VDD   VDD   mod0  sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------
* divider and its loads
* --------------------------------------------------------------------------
xdut  clk   mod4  mod3  mod2  mod1  mod0  out   first VDIV  0     divider
xlog  out   0     0     VDD   VDD   outb  sky130_fd_sc_hd__inv_1
cout  out   0     17f
xret  clk   first reta  VDD   0     retime
cret  reta  0     4f

.tran 10p 10n

.control
let vsup  = @vdd[dc]
let half  = vsup/2
let edge  = 60p

* ------------------------------------------------------------------ counts
* Intervals are taken between rising edges 6 and 8 of out. The chain has
* no reset and can power up with its last cell in an unused state, which
* gave four short intervals before the count settled at ss, 1.71 V and
* -40 C (M = 31 at 0.6 GHz). The high
* clock is 1.25 times the ring's highest frequency at the corner, which is
* recognised by its supply (1.50 GHz at ss, 1.70 GHz at tt, 2.20 GHz at ff).
let fring = 1.7e9
if vsup < 1.75
  let fring = 1.5e9
end
if vsup > 1.85
  let fring = 2.2e9
end
let fhigh = 1.25*fring
let fhigh_ghz = fhigh/1e9
echo "f_high_ghz = $&fhigh_ghz"

* A vector made after the first tran lives in that run's plot and is gone
* after the next one, so the toggle ladder's state is made here.
let ftoggle = fhigh
let ftry = fhigh
let step = 1
let passing = 1

let freqs  = vector(2)
let freqs[0] = fhigh
let freqs[1] = 0.6e9
let moduli = vector(5)
let moduli[0] = 8
let moduli[1] = 15
let moduli[2] = 16
let moduli[3] = 24
let moduli[4] = 31

let f = 0
while f < 2
  let per   = 1/freqs[f]
  let width = per/2 - edge
  alter @vsrc[pulse] = [ 0 $&vsup 0.2n $&edge $&edge $&width $&per ]
  let n = 0
  while n < 5
    let modulus = moduli[n]
    let rest = modulus
    let bit = 0
    while bit < 5
      let value = vsup*(1 - (rest - 2*floor(rest/2)))
      set bitname = "$&bit"
      alter vm{$bitname} dc = $&value
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    let tstop = (9*modulus + 12)*per
    let tstep = per/50
    tran $&tstep $&tstop 0 $&tstep uic
    let t6 = -1
    let t8 = -1
    meas tran t6 when v(out)=$&half rise=6
    meas tran t8 when v(out)=$&half rise=8
    let count = floor(1000*(t8 - t6)/(2*per) + 0.5)/1000
    if f = 0
      echo "count_m$&modulus = $&count"
    else
      echo "count_low_m$&modulus = $&count"
    end
    let n = n + 1
  end
  let f = f + 1
end

* ------------------------------------------------------------------ toggle
* M = 31 (every cell divides by 3) and M = 15 (range extension) at clocks
* rising in steps of 20% above the high clock, up to the first that
* miscounts. f_toggle_ghz is the highest step at which both count right.
* A divider that stops gives no edges, so tl6 and tl8 may fail and then
* keep their start values.
while step < 4
  if passing = 1
    let ftry = 1.2*ftry
    let per   = 1/ftry
    let width = per/2 - edge
    alter @vsrc[pulse] = [ 0 $&vsup 0.2n $&edge $&edge $&width $&per ]
    let n = 0
    while n < 2
      let modulus = 31 - 16*n
      alter vm4 dc = $&vsup*n
      alter vm3 dc = 0
      alter vm2 dc = 0
      alter vm1 dc = 0
      alter vm0 dc = 0
      let tstop = (9*modulus + 12)*per
      let tstep = per/50
      tran $&tstep $&tstop 0 $&tstep uic
      let tl6 = -1
      let tl8 = -1
      meas tran tl6 when v(out)=$&half rise=6
      meas tran tl8 when v(out)=$&half rise=8
      let count = floor((tl8 - tl6)/(2*per) + 0.5)
      if count <> modulus
        let passing = 0
      end
      let n = n + 1
    end
    if passing = 1
      let ftoggle = ftry
    end
  end
  let step = step + 1
end
let f_toggle_ghz = ftoggle/1e9
echo "f_toggle_ghz = $&f_toggle_ghz"

* ------------------------------------------------------- delays and widths
* At 1.2 GHz and M = 8, which gives the narrowest out pulse.
let per   = 1/1.2e9
let width = per/2 - edge
alter @vsrc[pulse] = [ 0 $&vsup 0.2n $&edge $&edge $&width $&per ]
alter vm4 dc = $&vsup
alter vm3 dc = 0
alter vm2 dc = $&vsup
alter vm1 dc = $&vsup
alter vm0 dc = $&vsup
let tstop = 80*per
let tstep = per/50
tran $&tstep $&tstop 0 $&tstep uic
let tf = -1
let tc = -1
meas tran tf when v(first)=$&half rise=6
let tfrom = tf - per
meas tran tc when v(clk)=$&half rise=1 td=$&tfrom
let first_delay_ps = (tf - tc)*1e12
echo "first_delay_ps = $&first_delay_ps"
let tfall = -1
let tboundary = -1
let tout = -1
meas tran tfall when v(first)=$&half fall=6
let tfrom = tfall - per
meas tran tboundary when v(clk)=$&half rise=1 td=$&tfrom
meas tran tout when v(out)=$&half rise=1 td=$&tboundary
let out_delay_ps = (tout - tboundary)*1e12
echo "out_delay_ps = $&out_delay_ps"
let tlow = -1
let thigh = -1
meas tran tlow when v(out)=$&half fall=1 td=$&tout
meas tran thigh when v(out)=$&half rise=1 td=$&tout
let out_high_ns = (tlow - tout)*1e9
let out_low_ns = (thigh - tlow)*1e9
echo "out_high_ns = $&out_high_ns"
echo "out_low_ns = $&out_low_ns"

* ------------------------------------------------------------------- power
* Divider supply only, over two whole output periods at M = 24.
alter vm4 dc = 0
alter vm3 dc = 0
alter vm2 dc = $&vsup
alter vm1 dc = $&vsup
alter vm0 dc = $&vsup
let tstop = 8*24*per
tran $&tstep $&tstop 0 $&tstep uic
let ta = -1
let tb = -1
let idiv = 1
meas tran ta when v(out)=$&half rise=5
meas tran tb when v(out)=$&half rise=7
meas tran idiv avg i(vdiv) from=$&ta to=$&tb
let power_mw = -idiv*vsup*1e3
echo "power_mw = $&power_mw"
.endc

.end
