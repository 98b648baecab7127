# ----------------------------------------------------------------------------
# small.limits.toml    limits of the datasheet tests
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = 125

[[spec]]
name   = "hold_small"
figure = "hold.small_margin_pct"
min    = 5
unit   = "% of VDD"
about  = "lowest dynamic node over a 50 ns evaluate phase, less the output stage threshold"

[[spec]]
name   = "tie_powerup"
figure = "tie.powerup_pct"
min    = 95
unit   = "% of VDD"
about  = "clTIE, lower of HI and VDD less LO"

[[spec]]
name    = "kit_small_delay"
figure  = "kit.small_delay_ratio"
max     = 0.6
stretch = true
about   = "clSMALL over a kit cell"

[[goal]]
figure = "clSMALL.area_um2"
max    = 3.2256

[[goal]]
figure = "clTIE.area_um2"
max    = 6.4512
