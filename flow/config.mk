FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export DESIGN_NICKNAME = trim_ctrl
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SKY130_CELLS
export SDC_FILE = $(FLOW_DIR)/trim_ctrl.sdc
export ABC_AREA = 1

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 62
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.72

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The tree moves the port budgets, which the SDC takes from the mean clock
# arrival, so timing is repaired only once the SDC has been read again after CTS.
# SDC_FILE is unset at that stage, so the hook finds the SDC under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export TRIM_CTRL_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/prescaler_report.tcl
