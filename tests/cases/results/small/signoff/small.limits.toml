# ----------------------------------------------------------------------------
# small.limits.toml    specification of the results page case
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

# ------------------------------------------------------------------ corners

[[corner]]
name    = "typ_1p20V_25C"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow_1p08V_125C"
process = "ss"
vdd     = 1.08
temp    = 125

# ------------------------------------------------------------------ rows

[[spec]]
name   = "tap_leakage"
figure = "tap.leak_pa"
max    = 10
unit   = "pA"
about  = "clTAP, VDD to VSS"

[[spec]]
name   = "hold_dand2"
figure = "hold.dand2_margin_pct"
min    = 5
unit   = "% of VDD"
about  = "lowest dynamic node over a 50 ns evaluate phase"

[[spec]]
name   = "tie_powerup"
figure = "tie.powerup_pct"
min    = 95
unit   = "% of VDD"
about  = "clTIE, lower of HI and VDD less LO | with 1 uA on each output"

[[spec]]
name    = "droop_dpos"
figure  = "hold.dpos_droop_pct"
stretch = true
unit    = "% of VDD"

# ------------------------------------------------------------------ goals

[[goal]]
figure = "clINV_2.area_um2"
max    = 6.4512

[[goal]]
figure = "clBUF_4.area_um2"
max    = 12.9024
