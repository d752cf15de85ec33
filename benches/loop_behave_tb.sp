behavioural loop around the co-simulated datapath at N.F 23.99
* ==========================================================================
* loop_behave_tb.sp : behavioural lock with PFD/DAC cancellation
* ==========================================================================

.include ../model/datapath_cosim.spice
.include ../model/pfdcp_behave.spice

* ------------------------------------------------------------- settings
* sel_on=0 holds every pump cell on path A
.param sel_on  = 1
.param vpreset = 0.849
.param tref    = 136.8n
.param tarm    = 131n

.options method=trap

* ------------------------------------------------------------- supplies
vdd   VDD 0 {vdd}
vss   VSS 0 0

* ------------------------------------------------------------- reference
* The logic gets the reference through a kit inverter. The detectors get it
* from a 1 ps source instead, whose edge lands on a breakpoint, so their
* bridge adds no jitter.
vref    ref_src 0 pulse({vdd} 0 {tref-40p} 60p 60p 9.94n 20n)
xref    ref_src VSS VSS VDD VDD ref sky130_fd_sc_hd__inv_2
vedge   ref_edge 0 pulse(0 {vdd} {tref-1p} 1p 1p 10n 20n)
aedge   [ref_edge] [ref_pfd] edge_in
.model edge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

vrst    rst_src 0 pwl(0 {vdd} 1n {vdd} 1.06n 0)
xrst    rst_src VSS VSS VDD VDD rst_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------- oscillator
* Starts on its circle with the first rising edge a quarter period in
nosc    vctl osc oscb phase_i phase_q VDD VSS ring_osc
.model ring_osc osc f0=1.2e9 v0=0.85 k1=360e6 k2=0 cvctl=0.3p
cosc    osc VSS 5f
.ic v(phase_i)=-1 v(phase_q)=0 v(vctl)={vpreset}

* ------------------------------------------------------------- divider
* The sixth oscillator edge (4.4 ns) is the first divider edge. The
* datapath's fill of 10 divider edges of 16 periods follows, so the first
* locked edge falls at 137.8 ns, 1 ns after the reference.
adivin  [mod4 mod3 mod2 mod1 mod0 osc] [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_osc] divider_in
.model divider_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adiv    [d_mod4 d_mod3 d_mod2 d_mod1 d_mod0 d_osc] [div_a div_b] divider
.model divider d_cosim simulation="./divider.so" delay=10p irreversible=2

* div_clk to the logic, inverted here for the kit inverter
aclkinv div_a div_n divider_inv
.model divider_inv d_inverter rise_delay=1p fall_delay=1p
aclk    [div_n] [div_src] divider_out
.model divider_out dac_bridge out_low=0 out_high={vdd} t_rise=60p t_fall=60p
xclk    div_src VSS VSS VDD VDD div sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------- datapath
xdp   ref div rst_n mod4 mod3 mod2 mod1 mod0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ VDD VSS datapath_cosim
cm4   mod4  VSS 4f
cm3   mod3  VSS 4f
cm2   mod2  VSS 4f
cm1   mod1  VSS 4f
cm0   mod0  VSS 4f

* ------------------------------------------------------------- pre-run
* The detectors see no edge until the fill has passed, as the chip holds
* them clear before release. All three inputs pass an equal gate.
varm    arm_src 0 pwl(0 0 {tarm} 0 {tarm+1p} {vdd})
aarm    [arm_src] [armed] edge_in
agref   [ref_pfd armed] ref_gated pfd_gate
agdiva  [div_a armed] div_a_gated pfd_gate
agdivb  [div_b armed] div_b_gated pfd_gate
.model pfd_gate d_and rise_delay=1p fall_delay=1p

* ------------------------------------------------------------- detectors, pump and filter
xpump ref_gated div_a_gated div_b_gated
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ cp VDD VSS pfdcp_behave steer={sel_on}
vcp   cp in 0
xfilt in vctl VSS filter

* ------------------------------------------------------------- error integrals
* qerr holds the pump charge over 95 uA and qa path A alone, both in ns
fqerr 0 qerr vcp 1
cqerr qerr 0 95f
rqerr qerr 0 1T
bqa   0 qa i = 1m * (v(xpump.up_a) - v(xpump.dn_a))
cqa   qa 0 1p
rqa   qa 0 1T

.control
* ------------------------------------------------------------- build
* The oscillator must exist before the circuit is read. pre_ lines are
* lowered in case, so build.py is reached relative to the run folder
* (build/signoff/*/spec/behave/<corner>).
pre_shell python3 ../../../../../../python/ullfracn/build.py osc
pre_osdi osc.osdi
shell env PYTHONPATH=$ROOT/python python3 -m ullfracn.build datapath --n-int 23 --f-frac 1038090
if $shellstatus > 0
  quit
end
shell env PYTHONPATH=$ROOT/python python3 -m ullfracn.build divider --start 6
if $shellstatus > 0
  quit
end

* ------------------------------------------------------------- run
* The bridges into the divider and detectors move an edge by up to one
* step, so the step is held at 5 ps.
tran 20n 2.5u 0 5p
rusage trantime tranpoints

* ------------------------------------------------------------- lock
let phase = cph(-v(phase_q) + j(v(phase_i)))
meas tran phase_start find phase at=1.7u
meas tran phase_stop  find phase at=2.5u
let target = 50e6 * (23 + 1038090 / 1048576)
let lock_ppm = 1e6 * ((phase_stop - phase_start) / (2 * pi * 0.8u) / target - 1)
meas tran vctl_lock avg v(vctl) from=1.7u to=2.5u
meas tran vctl_pp   pp  v(vctl) from=1.7u to=2.5u
let vctl_pp_mv = 1000 * vctl_pp
print lock_ppm vctl_pp_mv

* ------------------------------------------------------------- detector error
* The integrals are read every 20 ns, 4 ns before a reference edge, when no
* pulse is on. Their steps are the errors of each cycle.
write behave.raw v(vctl) v(qerr) v(qa) v(phase_i) v(phase_q) v(sel0) v(mod0)
linearize v(qerr) v(qa)
let last = length(v(qerr)) - 1
let first = last - 40
let error = v(qerr)[first+1,last] - v(qerr)[first,last-1]
let path_a = v(qa)[first+1,last] - v(qa)[first,last-1]
let error_pp_ps = 1000 * (vecmax(error) - vecmin(error))
let error_mean_ps = 1000 * mean(error)
let path_a_pp_ps = 1000 * (vecmax(path_a) - vecmin(path_a))
print error_pp_ps error_mean_ps path_a_pp_ps
.endc
