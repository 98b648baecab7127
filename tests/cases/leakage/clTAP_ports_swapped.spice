* ----------------------------------------------------------------------------
* clTAP_ports_swapped.spice    VSS listed first, 1.2 Tohm from VDD to node 0
* ----------------------------------------------------------------------------
.subckt clTAP VSS VDD
Cw0 VDD VSS 2.835e-17
Cw1 VDD untied_substrate 1.1391e-16
Cw2 VSS untied_substrate 1.0615e-16
Rleak VDD 0 1.2T
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clTAP
