# OpenROAD-flow-scripts design configuration of the nelvet block. `make block` runs it
# with PLATFORM_DIR and WORK_HOME set; the README says how to run it outside make.
export PLATFORM = nelvet
export DESIGN_NAME = nelvet_block
export DESIGN_NICKNAME = nelvet_block

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# The netlist is mapped already: no synthesis, and nothing may be buffered, resized or
# removed, because the gates hold state through their own feedback.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)nelvet_block.v
export SDC_FILE = $(BLOCK_DIR)nelvet_block.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)as_written.tcl
export PRE_RESIZE_TCL = $(BLOCK_DIR)as_written.tcl
export POST_PDN_TCL = $(BLOCK_DIR)dont_touch.tcl
export PRE_CTS_TCL = $(BLOCK_DIR)no_clock.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
# The library has no antenna diode. The flow's check_antennas still runs after routing,
# and finds no violation in this block (ANT-0001, ANT-0002 in the flow log).
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export TNS_END_PERCENT = 0
# The metric reports stop without a message on a design with no clock
export SKIP_REPORT_METRICS = 1

# Floorplan: 8 rows of 121 sites. With taps every 13.8 um, each odd row has room for two of
# the wide cells (31 to 36 sites), each inner even row for one, and the first and last rows
# for none, which gives the eight wide cells their places.
export DIE_AREA = 0 0 60.26 23.80
export CORE_AREA = 2.30 2.38 57.96 21.42
export PLACE_DENSITY = 0.40

export OR_SEED = 1
