divider with the modulus changed by kit flops on out
* ==========================================================================
* divider_seq_tb.sp : moduli 15-16 and 24-23-25 from out
* ==========================================================================

* --------------------------------------------------------------------------
* supplies and clock
* --------------------------------------------------------------------------
vdd   VDD   0     {vdd}
vsrc  src   0     pulse(0 {vdd} 0.2n 60p 60p 203p 526p)
vrst  rstb  0     pwl(0 0 25n 0 25.1n {vdd})
xdrv  src   0     0     VDD   VDD   clk   sky130_fd_sc_hd__clkinv_4
xhi   0     0     0     VDD   VDD   high  sky130_fd_sc_hd__inv_1

* --------------------------------------------------------------------------
* sequencers
* --------------------------------------------------------------------------
* Early sequencers are clocked by out itself (flop and one gate, about
* 0.5 ns). Late ones are clocked through eight buffers so that the pins
* settle at least 1.5 ns after the edge, the slow end of the logic.

.subckt toggle ck rstb mod4 mod3 mod2 mod1 mod0 VDD
xff   ck    d     rstb  0     0     VDD   VDD   q     sky130_fd_sc_hd__dfrtp_1
xinv  q     0     0     VDD   VDD   d     sky130_fd_sc_hd__inv_1
xb4   q     0     0     VDD   VDD   mod4  sky130_fd_sc_hd__buf_2
xi3   q     0     0     VDD   VDD   mod3  sky130_fd_sc_hd__inv_1
xi2   q     0     0     VDD   VDD   mod2  sky130_fd_sc_hd__inv_1
xi1   q     0     0     VDD   VDD   mod1  sky130_fd_sc_hd__inv_1
xi0   q     0     0     VDD   VDD   mod0  sky130_fd_sc_hd__inv_1
.ends toggle

* Count of three: 24, 23, 25
.subckt cycle3 ck rstb high mod4 mod3 mod2 mod1 mod0 VDD
xf0   ck    d0    rstb  0     0     VDD   VDD   s0    sky130_fd_sc_hd__dfrtp_1
xf1   ck    s0    rstb  0     0     VDD   VDD   s1    sky130_fd_sc_hd__dfrtp_1
xnor  s0    s1    0     0     VDD   VDD   d0    sky130_fd_sc_hd__nor2_1
xb4   high  0     0     VDD   VDD   mod4  sky130_fd_sc_hd__buf_1
xi3   s0    0     0     VDD   VDD   mod3  sky130_fd_sc_hd__inv_1
xb2   s0    0     0     VDD   VDD   mod2  sky130_fd_sc_hd__buf_1
xb1   s0    0     0     VDD   VDD   mod1  sky130_fd_sc_hd__buf_1
xi0   d0    0     0     VDD   VDD   mod0  sky130_fd_sc_hd__inv_1
.ends cycle3

.subckt late a y VDD
xb1   a     0     0     VDD   VDD   n1    sky130_fd_sc_hd__buf_1
xb2   n1    0     0     VDD   VDD   n2    sky130_fd_sc_hd__buf_1
xb3   n2    0     0     VDD   VDD   n3    sky130_fd_sc_hd__buf_1
xb4   n3    0     0     VDD   VDD   n4    sky130_fd_sc_hd__buf_1
xb5   n4    0     0     VDD   VDD   n5    sky130_fd_sc_hd__buf_1
xb6   n5    0     0     VDD   VDD   n6    sky130_fd_sc_hd__buf_1
xb7   n6    0     0     VDD   VDD   n7    sky130_fd_sc_hd__buf_1
xb8   n7    0     0     VDD   VDD   y     sky130_fd_sc_hd__buf_1
c1    n1    0     10f
c2    n2    0     10f
c3    n3    0     10f
c4    n4    0     10f
c5    n5    0     10f
c6    n6    0     10f
c7    n7    0     10f
.ends late

* --------------------------------------------------------------------------
* four dividers
* --------------------------------------------------------------------------
* te: 15-16 early, tl: 15-16 late, ce: 24-23-25 early, cl: 24-23-25 late

xte   clk   mod4_te mod3_te mod2_te mod1_te mod0_te out_te first_te VDD 0 divider
xste  out_te rstb mod4_te mod3_te mod2_te mod1_te mod0_te VDD toggle
cte   out_te 0 17f

xtl   clk   mod4_tl mod3_tl mod2_tl mod1_tl mod0_tl out_tl first_tl VDD 0 divider
xdtl  out_tl dck_tl VDD late
xstl  dck_tl rstb mod4_tl mod3_tl mod2_tl mod1_tl mod0_tl VDD toggle
ctl   out_tl 0 17f

xce   clk   mod4_ce mod3_ce mod2_ce mod1_ce mod0_ce out_ce first_ce VDD 0 divider
xsce  out_ce rstb high mod4_ce mod3_ce mod2_ce mod1_ce mod0_ce VDD cycle3
cce   out_ce 0 17f

xcl   clk   mod4_cl mod3_cl mod2_cl mod1_cl mod0_cl out_cl first_cl VDD 0 divider
xdcl  out_cl dck_cl VDD late
xscl  dck_cl rstb high mod4_cl mod3_cl mod2_cl mod1_cl mod0_cl VDD cycle3
ccl   out_cl 0 17f

* first-cell loads
xrte  clk   first_te r_te VDD 0 retime
xrtl  clk   first_tl r_tl VDD 0 retime
xrce  clk   first_ce r_ce VDD 0 retime
xrcl  clk   first_cl r_cl VDD 0 retime

.tran 10p 10n

.control
let vsup  = @vdd[dc]
let half  = vsup/2
let edge  = 60p
* The ring's highest frequency at tt. At 1.9 GHz the late sequencers
* settle after the chain reads the pins, so that case is not run here.
let per   = 1/1.5e9
let width = per/2 - edge
alter @vsrc[pulse] = [ 0 $&vsup 0.2n $&edge $&edge $&width $&per ]
let tstep = per/50
tran $&tstep 130n 0 $&tstep uic

* ------------------------------------------------------------ each interval
* The modulus in force over an interval is read from the pins just before
* its closing edge, so a count is checked against the value registered at
* its opening edge.
let miscounts = 0
let intervals = 0
foreach case te tl ce cl
  let ropen = -1
  meas tran ropen when v(out_{$case})=$&half rise=1 td=27n
  let k = 0
  while k < 6
    let tnext = -1
    meas tran tnext when v(out_{$case})=$&half rise=1 td=$&ropen
    let tread = tnext - per/2
    let modulus = 0
    let weight = 1
    foreach pin mod0 mod1 mod2 mod3 mod4
      let level = 0
      meas tran level find v({$pin}_{$case}) at=$&tread
      if level > half
        let modulus = modulus + weight
      end
      let weight = 2*weight
    end
    let count = floor((tnext - ropen)/per + 0.5)
    let index = k + 1
    echo "count_{$case}_$&index = $&count"
    if count <> modulus
      let miscounts = miscounts + 1
      echo "expected_{$case}_$&index = $&modulus"
    end
    let intervals = intervals + 1
    let ropen = tnext
    let k = k + 1
  end
end
echo "intervals = $&intervals"
echo "miscounts = $&miscounts"

* ------------------------------------------------------------- mod timing
* Settling of mod4 after the out edge that clocks it, and the next rising
* edge of the third cell's clock, where the chain first reads the pins.
foreach case te tl
  let tedge = -1
  let tmod = -1
  let tread = -1
  meas tran tedge when v(out_{$case})=$&half rise=1 td=40n
  meas tran tmod when v(mod4_{$case})=$&half cross=1 td=$&tedge
  meas tran tread when v(x{$case}.c2)=$&half rise=1 td=$&tedge
  let mod_delay_ns = (tmod - tedge)*1e9
  let read_after_out_ns = (tread - tedge)*1e9
  echo "mod_delay_{$case}_ns = $&mod_delay_ns"
  echo "read_after_out_{$case}_ns = $&read_after_out_ns"
end
.endc

.end
