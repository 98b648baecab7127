# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow platform of the Cladomo library
# ----------------------------------------------------------------------------

# Every project path is relative to the project's root, where the flow is
# started, because signoff builds its faults in a copy of the project.
CLADOMO_BUILD    ?= build
CLADOMO_PLATFORM ?= platform/cladomo
KIT_PLATFORM     := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_LIBS         := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

include $(CLADOMO_BUILD)/platform/template.mk

export PROCESS              = ihp-sg13g2
export CLADOMO_TEMPLATE_TCL = $(CLADOMO_BUILD)/platform/template.tcl

# ------------------------------------------------------------------ views

export TECH_LEF        = $(KIT_LIBS)/lef/sg13g2_tech.lef
export SC_LEF          = $(CLADOMO_BUILD)/lef/clCoreSite.lef
export ADDITIONAL_LEFS += $(filter-out $(SC_LEF),$(sort $(wildcard $(CLADOMO_BUILD)/lef/*.lef)))
export TYP_LIB_FILES   = $(CLADOMO_BUILD)/lib/cladomo_typ_1p20V_25C.lib
export SLOW_LIB_FILES  = $(CLADOMO_BUILD)/lib/cladomo_slow_1p08V_125C.lib
export LIB_FILES       = $(TYP_LIB_FILES)
export GDS_FILES       = $(sort $(wildcard $(CLADOMO_BUILD)/gds/*.gds))
export DONT_USE_CELLS  =

# ------------------------------------------------------------------ cells

export TIEHI_CELL_AND_PORT    = clTIE HI
export TIELO_CELL_AND_PORT    = clTIE LO
export SKIP_REPAIR_TIE_FANOUT = 1
export FILL_CELLS             = clFILL_8 clFILL_4 clFILL_2 clFILL_1

# The library has no buffer until clBUF_4, so the steps that insert one are
# off and platform.tcl replaces the repair helpers and the clock tree.
export PLATFORM_TCL           = $(CLADOMO_PLATFORM)/platform.tcl
export REMOVE_ABC_BUFFERS     = 1
export DONT_BUFFER_PORTS      = 1
export GPL_TIMING_DRIVEN      = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# A domino cell's function is symmetric in CK and its inputs, so a pin swap
# could exchange CK with a data pin.
export SKIP_PIN_SWAP          = 1

# ------------------------------------------------------------------ floorplan

export TAPCELL_TCL      = $(CLADOMO_PLATFORM)/tapcell.tcl
export MAKE_TRACKS      = $(CLADOMO_PLATFORM)/make_tracks.tcl
export PDN_TCL          = $(CLADOMO_PLATFORM)/pdn.tcl
export IO_PLACER_V     ?= Metal2
export IO_PLACER_H     ?= Metal3
export PLACE_DENSITY   ?= 0.60

# ------------------------------------------------------------------ route

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL      = $(KIT_PLATFORM)/fastroute.tcl

# ------------------------------------------------------------------ parasitics

export LAYER_PARASITICS_FILE = $(CLADOMO_PLATFORM)/setRC.tcl
export RCX_RULES             = $(KIT_PLATFORM)/rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1

# ------------------------------------------------------------------ GDS

export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export GDS_LAYER_MAP     = $(KIT_PLATFORM)/sg13g2.map
