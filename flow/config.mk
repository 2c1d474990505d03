# ORFS configuration of the wake-up sequencer, run by flow/run_flow.py.
export DESIGN_NAME = wake_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/wake_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
# The stock grid's TopMetal1 straps need a core over 54 um wide, with its ring outside.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.6

# CLOCK TREE
# The Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(DESIGN_DIR)/constraint.sdc

# ROUTING
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
