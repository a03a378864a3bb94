SINVIO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinvio_ctrl
export DESIGN_NICKNAME = sinvio_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(SINVIO_ROOT)/rtl/sinvio_ctrl.sv
export SDC_FILE = $(SINVIO_ROOT)/flow/ctrl/sinvio_ctrl.sdc

# CORNERS
# The slowest and fastest kit views near the macro's range (ss at 1.60 V and -40 C, ff at 1.95 V
# and -40 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The die is sized for the power grid's met4 and met5 straps rather than for the 14 cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(SINVIO_ROOT)/flow/ctrl/corner_slack.tcl
