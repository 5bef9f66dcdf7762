# Search logic on sky130hd

export DESIGN_NAME = haztrip_search
export PLATFORM = sky130hd

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export HAZTRIP_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(HAZTRIP_ROOT)/rtl/haztrip_search.sv
export SDC_FILE = $(HAZTRIP_ROOT)/flow/haztrip_search.sdc
export SYNTH_HDL_FRONTEND = slang

# Die and core
# The core is sized for the kit's power grid, not for the cells: 70 um holds
# at least two met4 and two met5 stripes of each supply (pitch about 27 um).
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80

# Repair at both corners
LIB_DIR = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Fixed seed and bounded routing
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 20
