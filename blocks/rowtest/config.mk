export DESIGN_NAME = rowtest
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = blocks/rowtest/rowtest.v
export SDC_FILE = blocks/rowtest/rowtest.sdc

# clsense views
CLSENSE_CELLS = cl_drv_1 cl_drv_2 cl_satim_1 cl_sa_or2_1
CLSENSE_LIB ?= lib/clsense_typ_1p20V_25C.lib
export ADDITIONAL_LEFS = $(foreach cell,$(CLSENSE_CELLS),lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(CLSENSE_CELLS),build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(CLSENSE_LIB)

# clsense cells kept as placed in the netlist
# The resizer sees cl_drv_1 and cl_drv_2 as equivalent and knows nothing of
# the ordering rules at their pins. Our cells are dont_use in every stage, and
# dont_touch in every stage but CTS.
export DONT_USE_CELLS = cl_*
export PRE_FLOORPLAN_TCL = blocks/rowtest/keep.tcl
export PRE_CTS_TCL = blocks/rowtest/release.tcl
export POST_CTS_TCL = blocks/rowtest/keep.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export PDN_TCL = blocks/rowtest/pdn.tcl
