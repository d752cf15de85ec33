* ==========================================================================
* datapath_cosim.spice : fractional datapath through d_cosim
* ==========================================================================

.subckt datapath_cosim ref div rst_n mod4 mod3 mod2 mod1 mod0
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ VDD VSS

* input bridges
ain   [rst_n div ref] [d_rst_n d_div d_ref] datapath_in
.model datapath_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* datapath
* The .vvp must sit in the run folder under exactly this name, because each
* bench builds its own copy with the frequency word fixed at compile time.
adp   [d_rst_n d_div d_ref] [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_mod4 d_mod3 d_mod2 d_mod1 d_mod0] datapath
.model datapath d_cosim simulation="ivlng" sim_args=["datapath.vvp"] delay=150p irreversible=1

* output bridges
aout  [d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8 d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_mod4 d_mod3 d_mod2 d_mod1 d_mod0]
+ [a_sel15 a_sel14 a_sel13 a_sel12 a_sel11 a_sel10 a_sel9 a_sel8 a_sel7 a_sel6 a_sel5 a_sel4 a_sel3 a_sel2 a_sel1 a_sel0
+ a_mod4 a_mod3 a_mod2 a_mod1 a_mod0] datapath_out
.model datapath_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p

* output drivers
xmod4   a_mod4   VSS VSS VDD VDD mod4   sky130_fd_sc_hd__inv_1
xmod3   a_mod3   VSS VSS VDD VDD mod3   sky130_fd_sc_hd__inv_1
xmod2   a_mod2   VSS VSS VDD VDD mod2   sky130_fd_sc_hd__inv_1
xmod1   a_mod1   VSS VSS VDD VDD mod1   sky130_fd_sc_hd__inv_1
xmod0   a_mod0   VSS VSS VDD VDD mod0   sky130_fd_sc_hd__inv_1
xsel15  a_sel15  VSS VSS VDD VDD sel15  sky130_fd_sc_hd__inv_1
xsel14  a_sel14  VSS VSS VDD VDD sel14  sky130_fd_sc_hd__inv_1
xsel13  a_sel13  VSS VSS VDD VDD sel13  sky130_fd_sc_hd__inv_1
xsel12  a_sel12  VSS VSS VDD VDD sel12  sky130_fd_sc_hd__inv_1
xsel11  a_sel11  VSS VSS VDD VDD sel11  sky130_fd_sc_hd__inv_1
xsel10  a_sel10  VSS VSS VDD VDD sel10  sky130_fd_sc_hd__inv_1
xsel9   a_sel9   VSS VSS VDD VDD sel9   sky130_fd_sc_hd__inv_1
xsel8   a_sel8   VSS VSS VDD VDD sel8   sky130_fd_sc_hd__inv_1
xsel7   a_sel7   VSS VSS VDD VDD sel7   sky130_fd_sc_hd__inv_1
xsel6   a_sel6   VSS VSS VDD VDD sel6   sky130_fd_sc_hd__inv_1
xsel5   a_sel5   VSS VSS VDD VDD sel5   sky130_fd_sc_hd__inv_1
xsel4   a_sel4   VSS VSS VDD VDD sel4   sky130_fd_sc_hd__inv_1
xsel3   a_sel3   VSS VSS VDD VDD sel3   sky130_fd_sc_hd__inv_1
xsel2   a_sel2   VSS VSS VDD VDD sel2   sky130_fd_sc_hd__inv_1
xsel1   a_sel1   VSS VSS VDD VDD sel1   sky130_fd_sc_hd__inv_1
xsel0   a_sel0   VSS VSS VDD VDD sel0   sky130_fd_sc_hd__inv_1
.ends
