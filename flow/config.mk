# ---------------------------------------------------------------
# config.mk: ORFS design configuration of ninecell_test
# ---------------------------------------------------------------
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
RTL_DIR     ?= $(PROJECT_DIR)/rtl
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM           = sky130hd
export DESIGN_NAME        = ninecell_test
export DESIGN_NICKNAME    = ninecell_test
export VERILOG_FILES      = $(RTL_DIR)/march_cm.sv $(RTL_DIR)/ninecell.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ninecell_test.sdc

# Library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis
# ORFS would read the SDC's period in ns as ps, so ABC gets 20 ns here.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The test mux must map to nand2b and nand2. With the AOI and OAI cells
# allowed, ABC took inv and o21ai, 1.1 ns at ss_n40C_1v35 against 0.56 ns,
# and mux2 gives 1.96 ns there. The ban holds for the whole block.
export DONT_USE_CELLS = sky130_fd_sc_hd__mux* \
                        sky130_fd_sc_hd__a2* sky130_fd_sc_hd__a3* sky130_fd_sc_hd__a4* \
                        sky130_fd_sc_hd__o2* sky130_fd_sc_hd__o3* sky130_fd_sc_hd__o4*

# Mux cells stay as synthesised
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_mux.tcl

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Clock tree
# The tree is built on CLK_CORE alone. On CLK it would take the clock leg's
# inputs for sinks and try to buffer in front of the held cells.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets CLK_CORE

# Repair and run time
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES         = 2
