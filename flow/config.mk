# Jinpeak controller on sky130hd

export DESIGN_NAME = jp_ctrl
export DESIGN_NICKNAME = jp_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(JP_ROOT)/rtl/jp_ctrl.sv
export SDC_FILE = $(JP_ROOT)/flow/constraint.sdc

# Slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Low-leakage buffers, since leakage sets the power-down current
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4

# Small die
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Checks and reports after the last step
export POST_FINAL_REPORT_TCL = $(JP_ROOT)/flow/post_final.tcl

# Antenna repair after detailed routing
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5
