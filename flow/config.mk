# ==============================================================================================
# config.mk              kazeli_seq in the stock OpenROAD flow, sky130hd
# ==============================================================================================
# KAZELI_ROOT is the project's root, given by flow/run.sh.
export DESIGN_NAME        = kazeli_seq
export DESIGN_NICKNAME    = kazeli_seq
export PLATFORM           = sky130hd

# Sources
export VERILOG_FILES      = $(KAZELI_ROOT)/rtl/kazeli_seq.sv
export SDC_FILE           = $(KAZELI_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# An explicit core: at the stock utilisation the core is 23 um wide, narrower than the met4
# straps' pitch of 27.14 um, and the power grid stops (PDN-0185). Edges on the site grid.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.06 5.44 54.74 54.40

# Timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# Run
export OR_SEED            = 1
