divider counts while the modulus steps at the output edge
* ==========================================================================
* divider_seq_tb.sp : counts under a stepping modulus
* ==========================================================================

* --------------------------------------------------------------------------
* clock
* --------------------------------------------------------------------------
* The clock runs at the ring's highest frequency at the corner, which is
* recognised by its supply: 1.50 GHz at ss, 1.70 GHz at tt, 2.20 GHz at ff.
* The clock source is behavioural, with the trapezoid of a pulse source
* (delay 0.2 ns, 60 ps edges). A pulse source makes every corner a
* breakpoint, after which ngspice cuts the step to a tenth and the order to
* one, and those steps were a fifth of the run.
.param fclk   = {vdd < 1.75 ? 1.5e9 : (vdd > 1.85 ? 2.2e9 : 1.7e9)}
.param period = {1/fclk}
.param edge   = 60p
.param delay  = 0.2n
.func  phase(t) {(t - delay) - floor((t - delay)/period)*period}

vdd   VDD   0     {vdd}
vzero zero  0     0
bsrc  src   0     v = time < delay ? 0 : vdd*max(0, min(1, min(phase(time)/edge, (period/2 + edge - phase(time))/edge)))
xdre  src   0     0     VDD   VDD   clk_early  sky130_fd_sc_hd__clkinv_4
xdrl  src   0     0     VDD   VDD   clk_late   sky130_fd_sc_hd__clkinv_4

* --------------------------------------------------------------------------
* modulus registers
* --------------------------------------------------------------------------
* A state machine on div_clk stands for the logic's modulus register and
* steps through the programmed words, each launched 150 ps after its clock
* edge and driven onto the pins by kit buffers. The early register is
* clocked by out itself, so the pins settle about 0.3 ns after the edge at
* tt. The late one is clocked through eight kit buffers, so the pins settle
* 1.5 ns or more after the edge (the slow end of the logic), and this
* delay follows the corner.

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

.subckt pins w4 w3 w2 w1 w0 mod4 mod3 mod2 mod1 mod0 VDD
xb4   w4    0     0     VDD   VDD   mod4  sky130_fd_sc_hd__buf_1
xb3   w3    0     0     VDD   VDD   mod3  sky130_fd_sc_hd__buf_1
xb2   w2    0     0     VDD   VDD   mod2  sky130_fd_sc_hd__buf_1
xb1   w1    0     0     VDD   VDD   mod1  sky130_fd_sc_hd__buf_1
xb0   w0    0     0     VDD   VDD   mod0  sky130_fd_sc_hd__buf_1
cw4   mod4  0     4f
cw3   mod3  0     4f
cw2   mod2  0     4f
cw1   mod1  0     4f
cw0   mod0  0     4f
.ends pins

xdel  out_late ck_late VDD late

abin  [out_early ck_late zero] [d_ck_early d_ck_late d_zero] word_in
.model word_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

asqe  [d_zero] d_ck_early d_zero [d_w4e d_w3e d_w2e d_w1e d_w0e] word_table
asql  [d_zero] d_ck_late  d_zero [d_w4l d_w3l d_w2l d_w1l d_w0l] word_table
.model word_table d_state clk_delay=150p reset_delay=10p
+ state_file="divider_seq.states" reset_state=0

about [d_w4e d_w3e d_w2e d_w1e d_w0e d_w4l d_w3l d_w2l d_w1l d_w0l]
+ [w4e w3e w2e w1e w0e w4l w3l w2l w1l w0l] word_out
.model word_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p

xpne  w4e w3e w2e w1e w0e mod4_early mod3_early mod2_early mod1_early mod0_early VDD pins
xpnl  w4l w3l w2l w1l w0l mod4_late  mod3_late  mod2_late  mod1_late  mod0_late  VDD pins

* --------------------------------------------------------------------------
* dividers and their loads
* --------------------------------------------------------------------------
xearly clk_early mod4_early mod3_early mod2_early mod1_early mod0_early out_early first_early VDD 0 divider
xlate  clk_late  mod4_late  mod3_late  mod2_late  mod1_late  mod0_late  out_late  first_late  VDD 0 divider
coe   out_early 0 17f
col   out_late  0 17f
xrte  clk_early first_early ret_early VDD 0 retime
xrtl  clk_late  first_late  ret_late  VDD 0 retime
cre   ret_early 0 4f
crl   ret_late  0 4f

* --------------------------------------------------------------------------
* run
* --------------------------------------------------------------------------
* 330 periods hold the three power-up intervals and the fifteen after them,
* which check every programmed step once. Counts and steps are judged by the
* post script.
.tran {period/50} {330*period} 0 {period/50} uic

* The state machines only launch words onto the pins and take no part in
* the chain's timing, so they keep the default truncation tolerance.
.options xtrtol=7

* solver and saved vectors
.options klu bypass=1
.save v(clk_early) v(out_early) v(mod4_early) v(mod3_early) v(mod2_early) v(mod1_early) v(mod0_early)
+ v(clk_late) v(out_late) v(mod4_late) v(mod3_late) v(mod2_late) v(mod1_late) v(mod0_late)

.control
set num_threads=1
shell env PYTHONPATH=$ROOT/python python3 -m ullfracn.divider_seq states divider_seq.states
if $shellstatus > 0
  quit 1
end
run
set filetype=binary
write divider_seq.raw v(clk_early) v(out_early) v(mod4_early) v(mod3_early) v(mod2_early) v(mod1_early) v(mod0_early) v(clk_late) v(out_late) v(mod4_late) v(mod3_late) v(mod2_late) v(mod1_late) v(mod0_late)
.endc

.end
