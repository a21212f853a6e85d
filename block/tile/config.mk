# ----------------------------------------------------------------------------
# config.mk: ORFS design configuration of the routed tile
# ----------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile with the flow's work folders under build/block,
# from the project's Makefile target `tile`.

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME     = tile
export DESIGN_NICKNAME = tile
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT)/block/tile/tile.v
export SDC_FILE        = $(PROJECT)/block/tile/constraint.sdc

# ----------------------------------------------------------------------------
# Library views
# ----------------------------------------------------------------------------
# Committed LEF and Liberty, and the GDS that this build drew

export ADDITIONAL_LEFS      = $(sort $(wildcard $(PROJECT)/lef/pexdiv_*.lef))
export ADDITIONAL_GDS       = $(sort $(wildcard $(PROJECT)/build/gds/pexdiv_*.gds))
export ADDITIONAL_TYP_LIBS  = $(PROJECT)/lib/pexdiv_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/pexdiv_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(PROJECT)/lib/pexdiv_fast_1p32V_m40C.lib

# Timed at the typical and the slow corner, so clock slews are repaired to
# the cells' max_transition at the slowest
export CORNERS = typ slow

# ----------------------------------------------------------------------------
# Floorplan and flow
# ----------------------------------------------------------------------------
# The kit's power ring needs a core of at least 100 um, 20 um inside the die.

export DIE_AREA       = 0 0 150 150
export CORE_AREA      = 20 20 130 130
export PLACE_DENSITY  = 0.30

# Decap cells break rule M1.b, so the rows are filled with fill cells alone
export FILL_CELLS     = sg13g2_fill_1 sg13g2_fill_2

# The counter clock buffer stays as given
export PRE_FLOORPLAN_TCL = $(PROJECT)/block/tile/keep.tcl
export POST_PDN_TCL      = $(PROJECT)/block/tile/supplies.tcl

export OR_SEED        = 1

# Ring period measured at typ by `make width`
export RING_PERIOD_NS := $(shell awk -F'=' '/^period_ns/ {gsub(/ /, "", $$2); print $$2}' \
                           $(PROJECT)/build/ring/period.txt)
