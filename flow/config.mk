export DESIGN_NAME = bleska_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/bleska_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
# The stock grid needs 53.6 um of core in each direction for its TopMetal
# straps, and its ring reaches 16.5 um outside the core.
export DIE_AREA = 0 0 87.36 92.4
export CORE_AREA = 16.8 18.9 70.56 75.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# clock tree
# The Liberty fanout limit of 8 binds the tree as well, so leaf clusters hold
# eight registers at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# A decap_8 leaks about 2.9 nW at 1.32 V, which the power-down budget of the
# sequencer cannot carry, so the rows are filled with plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# detailed router seed
export OR_SEED = 7
export NUM_CORES = 2
