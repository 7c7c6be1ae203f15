export DESIGN_NAME     = grainclk_ctrl
export DESIGN_NICKNAME = grainclk_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(GRAINCLK_ROOT)/rtl/*.sv))
export SDC_FILE      = $(GRAINCLK_ROOT)/flow/constraint.sdc

# SYNTHESIS
# flow/synth.tcl writes the netlist before ORFS starts, so that cells are
# mapped against the slow corner with a delay target (see that script).
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)

# CORNERS
# The kit's slow and fast libraries, at both ends of the range that the
# specification's corners span
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60

# REPAIR
# Timing is repaired after placement, where wires are known, and not in the
# floorplan, where it took minutes on unbuffered reset nets.
export REMOVE_ABC_BUFFERS = 1
export SKIP_LAST_GASP     = 1
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Repair after global routing ran for over 15 minutes on the LMS replica's
# miss, so it is skipped to keep the flow short.
export SKIP_INCREMENTAL_REPAIR = 1

# RUN TIME
export NUM_CORES ?= 2
