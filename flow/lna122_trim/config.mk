#---------------------------------------------------------------
# config.mk             ORFS settings of the trim register
#---------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(abspath $(FLOW_DIR)/../..)

export DESIGN_NAME     = lna122_trim
export DESIGN_NICKNAME = lna122_trim
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT)/rtl/lna122_trim.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

#---------------------------------------------------------------
# corners
#---------------------------------------------------------------
export CORNERS = slow fast

# Hold is repaired to 0.2 ns to leave room for the 5 % derate of the flow bench's timing.
export HOLD_SLACK_MARGIN = 0.2

#---------------------------------------------------------------
# floorplan
#---------------------------------------------------------------
# The power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

#---------------------------------------------------------------
# clock tree and fill
#---------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# No latency balancing. sen reaches the bit counter's reset pins through an AND gate with rst_n,
# and the balancer then left a chain of 43 delay buffers behind sen, which broke recovery at slow.
# CTS_ARGS replaces the flow's own arguments, so the two above are passed again.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
    -no_insertion_delay

# No decap cells in the fill, because placed after detailed routing they are not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
