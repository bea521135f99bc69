# sabagc lane logic on sky130hd, for the stock flow under $FLOW_HOME (see run.sh)
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sabagc_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The kit's ss 1.60 V 100 C and ff 1.95 V -40 C Liberty bracket the lane's 1.71 to 1.89 V. The slow
# one is 5 C short of the lane's 105 C, which its 110 mV of supply outweighs. Typical gives the power.
export CORNERS = slow typ fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export TYP_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
export OR_SEED = 1

# Left to ABC with its area script, adders and compares map to gates instead of chains of full
# adders and majority cells, which are slow at the slow corner.
export ADDER_MAP_FILE :=
export ABC_AREA = 1

# per-corner worst slack, written after the flow's final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
