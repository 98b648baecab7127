# ----------------------------------------------------------------------------
# setRC.tcl    layer resistance and capacitance of the kit
# ----------------------------------------------------------------------------

source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
