# PLL logic on sky130hd

export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM = sky130hd

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_SOURCES)/../rtl/*.sv))
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# Let ABC build the adders, because the kit's full-adder cells ripple too
# slowly for the band-search arithmetic at the slow corner
export ADDER_MAP_FILE :=

# Keep three-input XORs and four-input ORs out of the mapping. Synthesis maps
# at the typical corner, where they look fast, and at ss_100C_1v60 each costs
# about 1.1 ns on the band-search path.
export DONT_USE_CELLS += sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* \
    sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
    sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* sky130_fd_sc_hd__nor4bb_*

# repair at both Liberty corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
