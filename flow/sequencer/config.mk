# ORFS configuration of the power-down sequencer; make sequencer passes SEQUENCER_ROOT
export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.v
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer/sequencer.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# floorplan
# The stock power ring sits in the margin, so the core is the 60 um square inside it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.35

# timing at the slow and fast corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree
# The cells' fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree is built without insertion delay. Balanced against the clock gate's
# branch it gained five delay buffers on the free clock, which run through
# power-down and drew as much as the four synchroniser flip-flops.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/sequencer/post_cts.tcl

# routing
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/sequencer/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/sequencer/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 17
