# ==========================================================================
# constraint.sdc : clocks and exceptions of ullfracn_ctrl
# ==========================================================================

current_design ullfracn_ctrl

# ---------------------------------------------------------------- clocks
set ref_period 20.0

# The whole div_clk domain is timed at the ring's top frequency at the fast
# corner (about 2.29 GHz in band 31 at the top preset) over the smallest
# modulus the logic gives (11). Calibration windows, in-band LOADs and long UP
# pulses after a slip all run the divider faster than lock does, so no state
# is exempt.
set div_period 4.8

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set io_fraction 0.2

set bus_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set ref_outputs [get_ports {reg_rdata[*] band[*] pump[*] trim[*] preset[*] pd
                            clr_a clr_b locked lost_lock cal_fail}]

set_input_delay  [expr {$ref_period * $io_fraction}] -clock ref_clk $bus_inputs
set_input_delay  [expr {$ref_period * $io_fraction}] -clock ref_clk [get_ports rst_n]
set_output_delay [expr {$ref_period * $io_fraction}] -clock ref_clk $ref_outputs
set_output_delay [expr {$ref_period * $io_fraction}] -clock ref_clk -clock_fall [get_ports {sel[*]}]

# ---------------------------------------------------------------- modulus
# mod must settle within the divider's contract after the edge at the div_clk
# pin, clock insertion included. The flow repairs to the slow corner's bound,
# and the corner report applies each corner's own. Any change after the edge
# is safe, because the last read of the old interval comes before it.
source $::env(ULLFRACN_ROOT)/flow/modulus.tcl

set_output_delay -max [expr {$div_period - [mod_settled_ns slow]}] -clock div_clk [get_ports {mod[*]}]
set_output_delay -min 0.0                                        -clock div_clk [get_ports {mod[*]}]

# ---------------------------------------------------------------- synchroniser first stages
set div_first_stages [get_cells {u_handoff.u_request.meta* u_watchdog.u_sync.meta*}]
set ref_first_stages [get_cells {u_counter/u_sync.meta* u_regs.u_ack.meta* u_lost.meta*}]

# The clocks have no phase relation outside lock. Each first stage gets 2.0 ns
# of data path, which leaves the first flop 2.8 ns of the fastest capturing
# period (div_clk) to resolve, and keeps the Gray count's bits within one
# divider period of each other. The bound is its own number, so a change of
# either period cannot loosen it.
set sync_data_max 2.0

set_max_delay $sync_data_max -ignore_clock_latency -from [get_clocks ref_clk] -to $div_first_stages
set_max_delay $sync_data_max -ignore_clock_latency -from [get_clocks div_clk] -to $ref_first_stages

# Hold across unrelated clocks has no meaning. The first stage takes the old
# or the new value, and the Gray and toggle codes accept either.
set_false_path -hold -from [get_clocks ref_clk] -to $div_first_stages
set_false_path -hold -from [get_clocks div_clk] -to $ref_first_stages

# ---------------------------------------------------------------- held word
# The word and mode are still from the request toggle until its acknowledge
# returns. The load follows the toggle by the two synchroniser stages and the
# load flag, three divider periods or 14.4 ns at the top rate, so 10 ns bounds
# the copy with margin. Their hold is the same wait.
set held_word [get_cells {u_handoff.n_div* u_handoff.f_div* u_handoff.mode_div*}]

set_max_delay 10.0 -from [get_clocks ref_clk] -to $held_word
set_false_path -hold -from [get_clocks ref_clk] -to $held_word

# ---------------------------------------------------------------- half-cycle path
# In lock the divider edge sits on the rising reference edge, give or take the
# modulator's phase wander of up to two oscillator periods (3.3 ns at
# 0.6 GHz). The residue is captured and sel launched on the falling edge half a
# reference period later, so the path has 10 ns less that wander. The next
# divider edge comes 6.7 ns or more after the capture, so hold cannot fail.
set divider_wander 3.3

set_max_delay [expr {$ref_period / 2 - $divider_wander}] -from [get_clocks div_clk] -fall_to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div_clk] -fall_to [get_clocks ref_clk]

# ---------------------------------------------------------------- reference loss
# The watchdog's flag acts on the status outputs, the presets and the detector
# clears directly, while ref_clk is stopped.
set_false_path -from [get_clocks div_clk] -to $ref_outputs

# ---------------------------------------------------------------- reset
# pd does not stop the ring, so div_clk toggles while rst_n is released, and a
# div_clk flop may leave reset one edge after its neighbours. That only starts
# its line one edge late. The handoff's next state is its reset state until a
# word request, which comes through a synchroniser after a register write. The
# count, the dither sequence, the MASH, the word delay line and the watchdog
# run freely, and every state of theirs leads on to valid outputs: any mix of
# the dither seed and its first shift keeps bit 1 set, so the sequence cannot
# stop at zero, and the mod gate holds any mixed modulus at 8 or more. The
# detectors stay clear until the sequencer releases the loop, after enable and
# its power-up wait of 128 reference cycles. So the release needs no timing.
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
