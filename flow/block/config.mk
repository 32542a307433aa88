# relay_block for OpenROAD-flow-scripts

# Repository paths
BLOCK_HOME := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RELAY_HOME := $(abspath $(BLOCK_HOME)/../..)
RELAY_CELLS := relay_fa_dom relay_fa_tg relay_swap2 relay_arb relay_srbit relay_tap relay_end
RELAY_ARRAYS := relay_chain8_mix relay_arb_pair

# Design
export DESIGN_NAME = relay_block
export PLATFORM = ihp-sg13g2
# array_cells.v declares the array cells as black boxes, since they have no Liberty
export VERILOG_FILES = $(BLOCK_HOME)/relay_block.v $(BLOCK_HOME)/array_cells.v
export SDC_FILE = $(BLOCK_HOME)/constraint.sdc
# run.sh sets its own folder for a run on the kit tech LEF's tracks
export WORK_HOME ?= $(RELAY_HOME)/build/block

# Relay cell and array cell views
export ADDITIONAL_LEFS = $(foreach cell,$(RELAY_CELLS) $(RELAY_ARRAYS),$(RELAY_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(RELAY_CELLS) $(RELAY_ARRAYS),$(RELAY_HOME)/build/$(cell)/$(cell).gds)

# Relay Liberty
# Yosys and OpenROAD read the typical list through LIB_FILES. The slow and fast
# lists are read only where CORNERS is set, and ADDITIONAL_LIBS only names
# black boxes for the slang front end.
export RELAY_TYP_LIB ?= $(RELAY_HOME)/lib/relay_typ_1p20V_25C.lib
export RELAY_SLOW_LIB ?= $(RELAY_HOME)/lib/relay_slow_1p08V_125C.lib
export ADDITIONAL_LIBS = $(RELAY_TYP_LIB)
export ADDITIONAL_TYP_LIBS = $(RELAY_TYP_LIB)
export ADDITIONAL_SLOW_LIBS = $(RELAY_SLOW_LIB)
# The library has no fast corner, so the typical file stands in for it
export ADDITIONAL_FAST_LIBS = $(RELAY_TYP_LIB)

# Keep synthesis and repair from choosing relay cells for glue logic
export DONT_USE_CELLS = $(RELAY_CELLS)

# Synthesis
export SYNTH_HIERARCHICAL = 0

# Floorplan
# Leave 20 um around the core for the kit's power ring. The core is wide enough for the
# 210.72 um chain and tall enough for the platform's TopMetal2 stripes, which need 53.6 um
export DIE_AREA = 0 0 280 110
export CORE_AREA = 20 20 260 90
# Keep relay_end, which drives nothing, from the floorplan's dead-logic removal
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/keep_end.tcl
export TAPCELL_TCL = $(BLOCK_HOME)/tapcell.tcl

# Array cells
# Place them on the rows in the rows' flips, so that their Metal1 rails lie on the rows'
# rails, then join the followpins that pdngen stops at their edges and check the grid
export MACRO_PLACEMENT_TCL = $(BLOCK_HOME)/place_arrays.tcl
# The macro placer still runs after the script and finds every array cell fixed, but the
# platform's 40 um halo would not fit around the chain in the core
export MACRO_PLACE_HALO = 0 0
export POST_PDN_TCL = $(BLOCK_HOME)/array_power.tcl

# Place
export PLACE_DENSITY = 0.50

# Route
# Fill with fill cells alone, because the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
# Stop detailed route after 16 iterations rather than the flow's 64. The block routes clean in
# three, and a pin that the router cannot reach otherwise costs minutes an iteration before
# run.sh fails the run on its violations
export DETAILED_ROUTE_END_ITERATION = 16

# Run
export NUM_CORES ?= 2
export OR_SEED = 42
