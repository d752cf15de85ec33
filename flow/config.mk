# ==========================================================================
# config.mk : ORFS configuration of the logic on sky130hd
# ==========================================================================

export DESIGN_NAME     = ullfracn_ctrl
export DESIGN_NICKNAME = ullfracn
export PLATFORM        = sky130hd

# ---------------------------------------------------------------- sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(ULLFRACN_ROOT)/rtl/*.sv))
export SDC_FILE           = $(ULLFRACN_ROOT)/flow/constraint.sdc
export ULLFRACN_ROOT

# The kit's adder map gives ripple carries, too slow for the MASH stages on
# div_clk and the gain fit's wide sums on ref_clk.
export ADDER_MAP_FILE :=

# ABC maps for area. The datapath's adders are 5 bits wide once it is
# pipelined, and its speed script cost about 2,400 um2 of cells over the whole
# logic (45,854 against 43,462 um2 after synthesis, scratch runs of the flow).
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 4800

# ABC's mapping turns every adder into a chain of majority gates, 0.9 ns a
# bit at the slow corner, so the majority cells are left out.
export DONT_USE_CELLS += sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# ABC trades every path shorter than the gain fit's long sums for area, which
# makes the MASH's prefix adders ripple again. Mapped on their own, they keep
# their depth.
export SYNTH_KEEP_MODULES = mash11$$ullfracn_ctrl.u_datapath.u_mash \
                            phase_accumulator$$ullfracn_ctrl.u_datapath.u_phase \
                            modulus_encoder$$ullfracn_ctrl.u_datapath.u_encoder \
                            ullfracn_counter$$ullfracn_ctrl.u_counter

# ---------------------------------------------------------------- corners
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- routing
export FASTROUTE_TCL = $(ULLFRACN_ROOT)/flow/fastroute.tcl

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.62

# ---------------------------------------------------------------- antennas
# Diodes go in after global routing with a margin on the ratio, so that
# detailed routing and its pin access run once. The stock repair after global
# routing is replaced by that step, and the repair after detailed routing
# stays as a safety net.
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export POST_GLOBAL_ROUTE_TCL        = $(ULLFRACN_ROOT)/flow/antenna.tcl

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------- reports
export POST_FINAL_REPORT_TCL = $(ULLFRACN_ROOT)/flow/corners.tcl

# ---------------------------------------------------------------- run time
# The bench reads its figures from the corner report and the route step, so
# the stock metric reports between steps are left out.
export NUM_CORES           = 4
export SKIP_LAST_GASP      = 1
export SKIP_REPORT_METRICS = 1
