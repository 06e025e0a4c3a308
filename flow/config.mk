# ---------------------------------------------------------------
# config.mk: ORFS design configuration of march_cm
# ---------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
RTL_DIR     ?= $(PROJECT_DIR)/rtl
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM           = sky130hd
export DESIGN_NAME        = march_cm
export DESIGN_NICKNAME    = march_cm
export VERILOG_FILES      = $(RTL_DIR)/march_cm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/march_cm.sdc

# Library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# ORFS would read the SDC's period in ns as ps, so ABC gets 20 ns here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Floorplan and placement
# At 35% the die was small enough that the detailed router took 17
# iterations (142 s) over met3 spacing at the pins. At 25% the whole flow
# takes about a minute, which make fresh and the flow bench both pay in CI.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# Repair and run time
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 2
