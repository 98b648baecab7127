# ----------------------------------------------------------------------------
# config.mk    flow settings of the and8 block
# ----------------------------------------------------------------------------

export DESIGN_NAME     = and8
export DESIGN_NICKNAME = and8
export PLATFORM        = cladomo
export PLATFORM_DIR    = platform/cladomo

export SYNTH_NETLIST_FILES = blocks/and8/and8.v
export VERILOG_FILES       = blocks/and8/and8.v
export SDC_FILE            = blocks/and8/and8.sdc

# four rows of 40 sites, about a third filled by logic
export DIE_AREA  = 0 0 24.00 20.16
export CORE_AREA = 2.40 3.36 21.60 16.80
export OR_SEED           = 1
