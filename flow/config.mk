export DESIGN_NAME = iso_cfg
export DESIGN_NICKNAME = iso_cfg
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/iso_cfg.sv
export SDC_FILE = $(DESIGN_DIR)/iso_cfg.sdc

# FLOORPLAN
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.6

# CORNERS
# The kit's nearest Liberty corners around 1.62 to 1.98 V and 0 to 70 C. The fast one
# stops at 1.95 V but runs at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The stock repair after the tree sees the SDC's port budgets against an ideal clock.
# It is skipped, and post_cts.tcl reads the SDC again with the tree built and repairs.
# SDC_FILE is no longer set at that step, so the path goes under a name of its own.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export ISO_CFG_SDC = $(SDC_FILE)
