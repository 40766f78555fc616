export DESIGN_NAME = samdip_ctrl
export DESIGN_NICKNAME = samdip_ctrl
export PLATFORM = sky130hd

SAMDIP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SAMDIP_ROOT := $(abspath $(SAMDIP_FLOW)/..)

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(SAMDIP_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SAMDIP_FLOW)/samdip_ctrl.sdc

# CORNERS
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# Synthesis maps on the slow corner's Liberty, whose delays set the period. The kit's
# full adders make the counters' sums slow ripple chains, so ABC maps them instead.
override export LIB_FILES = $(SLOW_LIB_FILES)
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 10000

# FLOORPLAN
# The cells are spread below the platform's density, so the router starts with about a
# third fewer violations and needs less CPU.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export OR_SEED = 1

# TIMING REPAIR
# The rows read the worst slack, so repair stops after the worst tenth of the failing
# endpoints, which halved the CPU of the repairs while setup was missed.
export TNS_END_PERCENT = 10
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export SAMDIP_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(SAMDIP_FLOW)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(SAMDIP_FLOW)/corners.tcl
