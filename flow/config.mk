# ------------------------------------------------------------------
# config.mk
# OpenROAD flow settings of thr_search
# ------------------------------------------------------------------
# Paths count from this file, so a fresh clone runs as it is.
CONFIG_HOME  := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(CONFIG_HOME)))

export DESIGN_NAME     = thr_search
export DESIGN_NICKNAME = thr_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/logic/thr_search.sv
export SDC_FILE      = $(CONFIG_HOME)/constraint.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export TNS_END_PERCENT  = 100

# ------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ------------------------------------------------------------------
# Pins and routing
# ------------------------------------------------------------------
# Pins are kept off the left and right edges. There the ring's via stacks
# down to the Metal1 rails come within spacing of a Metal3 pin, and the
# router spent most of its time on one such marker.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The platform's tracks miss the cells' grid; these follow it.
export MAKE_TRACKS   = $(CONFIG_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_HOME)/fastroute.tcl
