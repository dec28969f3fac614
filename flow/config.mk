# Sequencer flow settings

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = measrail_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_INPUTS)/../rtl/measrail_sequencer.sv)
export SDC_FILE = $(FLOW_INPUTS)/measrail_sequencer.sdc

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring needs a core of about 100 um, although the cells
# fill only a few percent of it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# Keep the tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
export MAKE_TRACKS = $(FLOW_INPUTS)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl
export OR_SEED = 1

# Fill with filler cells alone, since the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Leave the other cores to the benches that signoff runs beside the flow
export NUM_CORES = 2
