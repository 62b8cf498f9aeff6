# SUIL control logic on the stock ihp-sg13g2 flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = suil_ctrl
export DESIGN_NICKNAME = suil_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../logic/suil_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair both corners
# The stock flow repairs one corner only, so the slow and fast views are both given and the hold
# margin is kept small but above zero.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Keep the stock repair after CTS
# The clock is virtual, so no tree is built and the port budgets have no latency to follow.
export SKIP_CTS_REPAIR_TIMING = 0

# Floorplan
# The stock grid's TopMetal1 and TopMetal2 straps need a core some 55 um wide, far more than the
# cells take, so the die is set by the grid.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60

# Tracks and routing
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 are remade at the cells' pitch,
# and the global router holds back 30% of each layer.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap
# Decap cells are left out of the fill, which keeps the fill clean ahead of detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
