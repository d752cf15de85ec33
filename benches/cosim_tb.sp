datapath co-simulation through d_cosim at N.F 23.99
* ==========================================================================
* cosim_tb.sp : datapath_cosim smoke test at 50 MHz
* ==========================================================================

.include ../model/datapath_cosim.spice

* ------------------------------------------------------------- supplies
vdd   VDD 0 {vdd}
vss   VSS 0 0

* ------------------------------------------------------------- stimulus
* Every source is inverted by a kit buffer stage, so the pulses are drawn
* inverted. div_clk rises 1.5 ns after the reference.
vref    ref_src 0 pulse({vdd} 0 10n 60p 60p 9.94n 20n)
vdiv    div_src 0 pulse({vdd} 0 11.5n 60p 60p 4.94n 20n)
vrst    rst_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
xref    ref_src VSS VSS VDD VDD ref   sky130_fd_sc_hd__inv_2
xdiv    div_src VSS VSS VDD VDD div   sky130_fd_sc_hd__inv_2
xrst    rst_src VSS VSS VDD VDD rst_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------- datapath
xdut  ref div rst_n mod4 mod3 mod2 mod1 mod0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ VDD VSS datapath_cosim

* ------------------------------------------------------------- loads
* Divider modulus pins and pump cell switches, estimated
cm4   mod4  VSS 4f
cm3   mod3  VSS 4f
cm2   mod2  VSS 4f
cm1   mod1  VSS 4f
cm0   mod0  VSS 4f
cs15  sel15 VSS 6f
cs14  sel14 VSS 6f
cs13  sel13 VSS 6f
cs12  sel12 VSS 6f
cs11  sel11 VSS 6f
cs10  sel10 VSS 6f
cs9   sel9  VSS 6f
cs8   sel8  VSS 6f
cs7   sel7  VSS 6f
cs6   sel6  VSS 6f
cs5   sel5  VSS 6f
cs4   sel4  VSS 6f
cs3   sel3  VSS 6f
cs2   sel2  VSS 6f
cs1   sel1  VSS 6f
cs0   sel0  VSS 6f

.control
* build the datapath into the run folder
shell env PYTHONPATH=$ROOT/python python3 -m ullfracn.build datapath --n-int 23 --f-frac 1038090
if $shellstatus > 0
  quit
end

tran 1n 2.1u 0 20p
rusage trantime tranpoints

* ------------------------------------------------------------- decode
* Words are read on a 1 ns grid from 260 ns on, after reset and the
* datapath's fill of 10 divider edges (251.5 ns).
linearize v(vdd) v(mod4) v(mod3) v(mod2) v(mod1) v(mod0) v(sel15) v(sel14) v(sel13) v(sel12) v(sel11) v(sel10) v(sel9) v(sel8) v(sel7) v(sel6) v(sel5) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
let half = mean(v(vdd)) / 2
let m = 16*(v(mod4) gt half) + 8*(v(mod3) gt half) + 4*(v(mod2) gt half) + 2*(v(mod1) gt half) + (v(mod0) gt half)
let w = 0
let r = 0
let bit = 0
while bit < 16
  let w = w + (2^bit) * (v(sel{$&bit}) gt half)
  let r = r + (v(sel{$&bit}) gt half)
  let bit = bit + 1
end
let first = 260
let last = length(m) - 1
let count = last - first
let mod_changes = count * mean(m[first+1,last] ne m[first,last-1])
let sel_changes = count * mean(w[first+1,last] ne w[first,last-1])
let mod_min = vecmin(m[first,last])
let mod_max = vecmax(m[first,last])
let residue_max = vecmax(r[first,last])
let mod_mean = mean(m[first,last])
print mod_changes sel_changes mod_min mod_max mod_mean residue_max
.endc
