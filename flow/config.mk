# velt_ctrl on ORFS's stock flow for ihp-sg13g2 (flow/flow.py copies this folder and the RTL
# into its work folder and runs the flow there); the settings follow the sign-off tool's notes
# on the stock flow's traps (every kit, ihp-sg13g2)
export DESIGN_NAME     = velt_ctrl
export DESIGN_NICKNAME = velt_ctrl
export PLATFORM        = ihp-sg13g2

# the folder of this file, in the work folder: the RTL and the flow's own scripts lie beside it
export VELT_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(VELT_FLOW_DIR)/velt_ctrl.sv
export SDC_FILE      = $(VELT_FLOW_DIR)/constraint.sdc
# the SDC again under a name of its own: SDC_FILE is unset by the time POST_CTS_TCL runs
export VELT_SDC_FILE = $(VELT_FLOW_DIR)/constraint.sdc

# repair at both Liberty corners (the stock flow repairs one corner otherwise)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold margin 0.1 ns: the flow's last slack came within 25 ps of sign-off's on a small block
export HOLD_SLACK_MARGIN = 0.1

# floorplan: 11 latches (299 um2 after synthesis; the flow adds input, output and clock
# buffers) in a core of 65 x 65 um: the stock grid's TopMetal1 straps (offset 13.6 um, 40 um of
# straps in all) need about 54 um of core width (design failure F14); 17.5 um margins hold the
# stock core rings
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY    = 0.60

# clock tree on ld: Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair timing after the tree in POST_CTS_TCL, with the SDC sourced again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VELT_FLOW_DIR)/post_cts.tcl

# tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) and a layer
# adjustment of 0.3 for global routing
export MAKE_TRACKS   = $(VELT_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(VELT_FLOW_DIR)/fastroute.tcl

# fill with filler cells only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
