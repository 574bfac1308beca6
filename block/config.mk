export DESIGN_NAME = sw_block
export PLATFORM    = ihp-sg13g2

BLOCK_HOME := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SWDRAFT    := $(abspath $(BLOCK_HOME)/..)
include $(SWDRAFT)/signoff/cells.mk

export VERILOG_FILES = $(BLOCK_HOME)/sw_block.v
export SDC_FILE      = $(BLOCK_HOME)/sw_block.sdc

# slices as hardened cells
export ADDITIONAL_LEFS = $(SWDRAFT_CELLS:%=$(SWDRAFT)/lef/%.lef)
export ADDITIONAL_GDS  = $(SWDRAFT_CELLS:%=$(SWDRAFT)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(SWDRAFT)/lib/tt/swdraft_tt.lib

# The platform builds OpenROAD's Liberty list from its typical corner, which
# takes extra files only through this; ADDITIONAL_LIBS alone serves synthesis.
export ADDITIONAL_TYP_LIBS = $(SWDRAFT)/lib/tt/swdraft_tt.lib

# The flow's write_cdl and its LVS netlist read masters from CDL_FILE, which
# the platform sets only when unset, so it names the kit's file too; CDL_FILES
# feeds only the abstract of a hardened block.
export CDL_FILE = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(SWDRAFT_CELLS:%=$(SWDRAFT)/cdl/%.cdl)

# The platform's power straps need a core more than 53.6 um across; at 22 %
# the core is 59 um.
export CORE_UTILIZATION = 22
export CORE_ASPECT_RATIO = 1
export TAPCELL_TCL = $(BLOCK_HOME)/tapcell.tcl

# ring nets, stages and observation buffers left as written
export PRE_FLOORPLAN_TCL = $(BLOCK_HOME)/dont_touch.tcl
export POST_PDN_TCL      = $(BLOCK_HOME)/dont_touch_cells.tcl

# The observation buffers already drive the pins.
export DONT_BUFFER_PORTS = 1

# ring-stage padding, for every step that legalises placement
export PRE_DETAIL_PLACE_TCL              = $(SWDRAFT)/lib/swdraft_openroad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(SWDRAFT)/lib/swdraft_openroad.tcl
export PRE_CTS_TCL                       = $(SWDRAFT)/lib/swdraft_openroad.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(SWDRAFT)/lib/swdraft_openroad.tcl
