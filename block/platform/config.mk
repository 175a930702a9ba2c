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

# The netlist is mapped already, so the synthesis settings are never used; the flow
# still reads them.
export TIEHI_CELL_AND_PORT = nelvet__inv_1 Y
export TIELO_CELL_AND_PORT = nelvet__inv_1 Y
export MIN_BUF_CELL_AND_PORTS = nelvet__inv_1 A Y
export ABC_DRIVER_CELL = nelvet__inv_1
export ABC_LOAD_IN_FF = 1
export LATCH_MAP_FILE =
export CLKGATE_MAP_FILE =
export ADDER_MAP_FILE =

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
