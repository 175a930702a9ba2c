# nelvet platform for OpenROAD-flow-scripts. `make platform` assembles it in
# build/platform/nelvet/ with the kit's sky130hd technology LEF and RC settings.
export PROCESS = 130

# Tech and libraries
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/nelvet.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/nelvet__tt_025C_0v50.lib $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds)) $(ADDITIONAL_GDS)

export DONT_USE_CELLS ?=
export FILL_CELLS = nelvet__fill1

# The library has no buffer and no tie cell yet, so the platform takes mapped netlists
# only (SYNTH_NETLIST_FILES) and names no cell for synthesis or tie repair.
export SKIP_REPAIR_TIE_FANOUT ?= 1

# Floorplan
export PLACE_SITE = nelvet7t
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = nelvet__tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Route
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# GDS merge
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/nelvet.lyt

# IR drop
export PWR_NETS_VOLTAGES ?= VPWR 0.5
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
export PRE_GLOBAL_ROUTE_TCL ?= $(PLATFORM_DIR)/route_vias.tcl
export PRE_DETAIL_ROUTE_TCL ?= $(PLATFORM_DIR)/route_vias.tcl
