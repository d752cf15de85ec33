retime pair on the divider, setup margin and A/B skew
* ==========================================================================
* retime_tb.sp : setup margin and A/B skew
* ==========================================================================

* --------------------------------------------------------------------------
* supplies and clock
* --------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vsrc  src   0     pulse(0 {vdd} 0.2n 60p 60p 357p 833p)
xdrv  src   0     0     VDD   VDD   clk   sky130_fd_sc_hd__clkinv_4
xdrvp src   0     0     VDD   VDD   clkp  sky130_fd_sc_hd__clkinv_4
xhi   0     0     0     VDD   VDD   high  sky130_fd_sc_hd__inv_1
xlo   high  0     0     VDD   VDD   low   sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------
* divider at M = 24 and the retime pair
* --------------------------------------------------------------------------
xdut  clk   high  high  low   low   low   out   first VDD   0     divider
cout  out   0     17f
xlog  out   0     0     VDD   VDD   outb  sky130_fd_sc_hd__inv_1

* Flop 1, flop 2 and the dummy share one clock net, and div_a and div_b
* each see one detector clock pin, one retime input and the same wire.
xr1   clk   first div_a VDD   0     retime
xr2   clk   div_a div_b VDD   0     retime
xr3   clk   div_b spare VDD   0     retime
xpa   div_a high  high  0     0     VDD   VDD   upa   sky130_fd_sc_hd__dfrtp_1
xpb   div_b high  high  0     0     VDD   VDD   upb   sky130_fd_sc_hd__dfrtp_1
cwa   div_a 0     4f
cwb   div_b 0     4f

* --------------------------------------------------------------------------
* setup search
* --------------------------------------------------------------------------
* Ten more flops see a rising input at staggered times around clock edge
* 6. They have their own clock driver so that they leave the edge of the
* pair alone. The sources are placed from the control block.
.subckt probe clk src q VDD
xinv  src   0     0     VDD   VDD   d     sky130_fd_sc_hd__inv_1
xff   clk   d     q     VDD   0     retime
.ends probe
vs1    s1    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs2    s2    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs3    s3    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs4    s4    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs5    s5    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs6    s6    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs7    s7    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs8    s8    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs9    s9    0     pulse({vdd} 0 1n 60p 60p 20n 40n)
vs10   s10   0     pulse({vdd} 0 1n 60p 60p 20n 40n)
xp1    clkp  s1    q1    VDD   probe
xp2    clkp  s2    q2    VDD   probe
xp3    clkp  s3    q3    VDD   probe
xp4    clkp  s4    q4    VDD   probe
xp5    clkp  s5    q5    VDD   probe
xp6    clkp  s6    q6    VDD   probe
xp7    clkp  s7    q7    VDD   probe
xp8    clkp  s8    q8    VDD   probe
xp9    clkp  s9    q9    VDD   probe
xp10   clkp  s10   q10   VDD   probe

.tran 10p 10n

.control
let vsup  = @vdd[dc]
let half  = vsup/2
let edge  = 60p
let freqs = vector(2)
let freqs[0] = 0.6e9
let freqs[1] = 1.2e9
let worst_margin = 100
let worst_err = 0
let worst_mismatch = 0
let worst_slew = 0
let worst_hold = 100

let f = 0
while f < 2
  let per   = 1/freqs[f]
  let width = per/2 - edge
  alter @vsrc[pulse] = [ 0 $&vsup 0.2n $&edge $&edge $&width $&per ]

* ------------------------------------------------------- probe placement
* Source i falls 15 ps * (i - 1) - 120 ps ahead of the source edge that
* makes clock edge 6. The clock driver is slower than the probe inverters,
* so the leads at d span about -80 to 60 ps.
  let tsource = 0.2n + edge + width + 5*per
  let i = 1
  while i <= 10
    let tdi = tsource + 120p - 15p*(i - 1)
    set idx = "$&i"
    alter @vs{$idx}[pulse] = [ $&vsup 0 $&tdi $&edge $&edge 20n 40n ]
    let i = i + 1
  end
* A 200th of a period per step, because the A/B figures are a few ps.
  let tstep = per/200
  let tstop = 80*per
  tran $&tstep $&tstop 0 $&tstep uic

* ------------------------------------------------------------ setup time
* Setup is the least lead of d over the clock at which q still rises on
* edge 6 within 10% of the delay it has at the longest lead. Hold is the
* latest arrival after the clock that edge 6 still catches at all.
  let tclk = -1
  let tfrom = tsource - per/2
  meas tran tclk when v(clkp)=$&half rise=1 td=$&tfrom
  let tlate = tclk + 0.9*per
  let qlong = -1
  meas tran qlong when v(q10)=$&half rise=1 td=$&tclk
  let nominal = qlong - tclk
  let setup = 1
  let hold = -1
  let i = 1
  while i <= 10
    let td = -1
    let tq = 1
    set idx = "$&i"
    meas tran td when v(xp{$idx}.d)=$&half rise=1
    meas tran tq when v(q{$idx})=$&half rise=1 td=$&tclk
    let lead = tclk - td
    if tq < tlate
      if -lead > hold
        let hold = -lead
      end
      if tq - tclk < 1.1*nominal
        if lead < setup
          let setup = lead
        end
      end
    end
    let i = i + 1
  end

* ---------------------------------------------------------- retime timing
* Edge k of first is sampled by flop 1 on clock edge k + 1 and by flop 2
* one period later.
  let tfirst = -1
  let tsample = -1
  let ta = -1
  let tb = -1
  meas tran tfirst when v(first)=$&half rise=2
  meas tran tsample when v(clk)=$&half rise=1 td=$&tfirst
  meas tran ta when v(div_a)=$&half rise=1 td=$&tsample
  meas tran tb when v(div_b)=$&half rise=1 td=$&ta
  let tsample2 = -1
  let tfrom = tsample + per/2
  meas tran tsample2 when v(clk)=$&half rise=1 td=$&tfrom
  let rise_a = -1
  let rise_b = -1
  let low = 0.2*vsup
  let top = 0.8*vsup
  meas tran rise_a trig v(div_a) val=$&low rise=1 td=$&tsample targ v(div_a) val=$&top rise=1 td=$&tsample
  meas tran rise_b trig v(div_b) val=$&low rise=1 td=$&ta targ v(div_b) val=$&top rise=1 td=$&ta
  let slack = tsample - tfirst
* A catch at the latest probe means the search range is too short, so the
* hold figure is then made to fail.
  if hold > 70p
    let hold = per
  end
  let tprevious = -1
  let tfrom = tfirst - per
  meas tran tprevious when v(clk)=$&half rise=1 td=$&tfrom
  let delay = tfirst - tprevious
  let hold_margin = 100*(delay - hold)/per
  let margin = 100*(slack - setup)/per
  let tcq_a = ta - tsample
  let tcq_b = tb - tsample2
  let err = (tb - ta - per)*1e12
  let mismatch = (tcq_b - tcq_a)*1e12
  let slew = (rise_b - rise_a)*1e12
  if f = 0
    set fname = "0g6"
  else
    set fname = "1g2"
  end
  let setup_ps = setup*1e12
  let slack_ps = slack*1e12
  let tcq_a_ps = tcq_a*1e12
  echo "setup_ps_at_{$fname} = $&setup_ps"
  echo "first_slack_ps_at_{$fname} = $&slack_ps"
  echo "tcq_a_ps_at_{$fname} = $&tcq_a_ps"
  let hold_ps = hold*1e12
  echo "hold_ps_at_{$fname} = $&hold_ps"
  echo "margin_pct_at_{$fname} = $&margin"
  echo "hold_margin_pct_at_{$fname} = $&hold_margin"
  if hold_margin < worst_hold
    let worst_hold = hold_margin
  end
  if margin < worst_margin
    let worst_margin = margin
  end
  if abs(err) > abs(worst_err)
    let worst_err = err
  end
  if abs(mismatch) > abs(worst_mismatch)
    let worst_mismatch = mismatch
  end
  if abs(slew) > abs(worst_slew)
    let worst_slew = slew
  end
  let f = f + 1
end

echo "setup_margin_pct = $&worst_margin"
echo "hold_margin_pct = $&worst_hold"
echo "ab_delay_err_ps = $&worst_err"
echo "ab_mismatch_ps = $&worst_mismatch"
echo "ab_slew_mismatch_ps = $&worst_slew"
.endc

.end
