* ==========================================================================
* pfdcp_behave.spice : behavioural dual detector and split pump
* ==========================================================================

* ref, div_a and div_b are XSPICE digital nodes, so that no bridge stands
* between the divider model and the detectors. sel and out are analog.
.subckt pfdcp_behave ref div_a div_b
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ out VDD VSS
+ params: icell=5.9375u treset=250p steer=1

* ------------------------------------------------------------- detectors
aone  [VDD] [one] pfd_level
.model pfd_level adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

aup_a one ref   null clear_a q_up_a null pfd_flop
adn_a one div_a null clear_a q_dn_a null pfd_flop
aclr_a [q_up_a q_dn_a] clear_a pfd_reset

aup_b one ref   null clear_b q_up_b null pfd_flop
adn_b one div_b null clear_b q_dn_b null pfd_flop
aclr_b [q_up_b q_dn_b] clear_b pfd_reset

.model pfd_flop  d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model pfd_reset d_and rise_delay={treset} fall_delay=1p

* ------------------------------------------------------------- pulses
* Scaled to 1 V, since only the pump cells read them
apulse [q_up_a q_dn_a q_up_b q_dn_b] [up_a dn_a up_b dn_b] pfd_pulse
.model pfd_pulse dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=5p t_fall=5p

* ------------------------------------------------------------- pump cells
xcell15 sel15 up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell14 sel14 up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell13 sel13 up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell12 sel12 up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell11 sel11 up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell10 sel10 up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell9  sel9  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell8  sel8  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell7  sel7  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell6  sel6  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell5  sel5  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell4  sel4  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell3  sel3  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell2  sel2  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell1  sel1  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
xcell0  sel0  up_a dn_a up_b dn_b out VDD VSS pump_cell icell={icell} steer={steer}
.ends

* One unit cell on path A or B. steer=0 holds every cell on path A.
.subckt pump_cell sel up_a dn_a up_b dn_b out VDD VSS params: icell=5.9375u steer=1
bcell VSS out i = {icell} * (v(weight) * (v(up_b) - v(dn_b)) + (1 - v(weight)) * (v(up_a) - v(dn_a)))
bweight weight 0 v = {steer} * v(sel, VSS) / v(VDD, VSS)
.ends
