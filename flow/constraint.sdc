# ==========================================================================
# constraint.sdc : clocks and exceptions of ullfracn_ctrl
# ==========================================================================

current_design ullfracn_ctrl

# ---------------------------------------------------------------- clocks
set ref_period 20.0

# The oscillator's top frequency at the fast corner (2.183 GHz) over the
# divider's smallest built modulus (8).
set div_period 3.663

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
set_output_delay [expr {$div_period * $io_fraction}] -clock div_clk [get_ports {mod[*]}]

# ---------------------------------------------------------------- synchroniser first stages
set div_first_stages [get_cells {u_handoff.u_request.meta* u_watchdog.u_sync.meta*}]
set ref_first_stages [get_cells {u_counter/u_sync.meta* u_regs.u_ack.meta* u_lost.meta*}]

# The clocks have no phase relation outside lock, so each first stage is
# bounded by one div_clk period of data path alone. That leaves the first
# flop most of the capturing period to resolve.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to $div_first_stages
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to $ref_first_stages

# Hold across unrelated clocks has no meaning. The first stage takes the old
# or the new value, and the Gray and toggle codes accept either.
set_false_path -hold -from [get_clocks ref_clk] -to $div_first_stages
set_false_path -hold -from [get_clocks div_clk] -to $ref_first_stages

# The STATUS read register samples locked, which the watchdog's flag gates
# without a synchroniser. It is a one-flop crossing in the RTL, bounded here
# like a first stage.
set status_locked [get_cells {u_regs.reg_rdata[4]*}]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to $status_locked
set_false_path -hold -from [get_clocks div_clk] -to $status_locked

# ---------------------------------------------------------------- held word
# The word and mode stay still from the request toggle until its
# acknowledge returns, so they are copied without timing.
set_false_path -from [get_clocks ref_clk] \
    -to [get_cells {u_handoff.n_div* u_handoff.f_div* u_handoff.mode_div*}]

# ---------------------------------------------------------------- half-cycle path
# In lock the divider edge sits on the rising reference edge, and the
# residue is captured and sel launched on the falling edge half a reference
# period later. Its hold is the next divider edge, about half a period after
# the capture, so only a zero floor is set.
set_max_delay [expr {$ref_period / 2}] -from [get_clocks div_clk] -fall_to [get_clocks ref_clk]
set_min_delay 0.0                       -from [get_clocks div_clk] -fall_to [get_clocks ref_clk]

# ---------------------------------------------------------------- reference loss
# The watchdog's flag acts on the status, the presets and the detector
# clears directly and asynchronously while ref_clk is stopped.
set_false_path -from [get_clocks div_clk] -to $ref_outputs

# ---------------------------------------------------------------- reset
# rst_n is released asynchronously to div_clk, and that domain has no reset
# synchroniser, so its release is timed against ref_clk alone.
set_false_path -from [get_ports rst_n] -to [get_clocks div_clk]
