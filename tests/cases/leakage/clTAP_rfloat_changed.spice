* ----------------------------------------------------------------------------
* clTAP_rfloat_changed.spice    floating-net resistor at 1e14, not 1e15
* ----------------------------------------------------------------------------
.subckt clTAP VDD VSS
Cw0 VDD VSS 2.835e-17
Cw1 VDD untied_substrate 1.1391e-16
Cw2 VSS untied_substrate 1.0615e-16
Rfloat0 untied_substrate 0 1e14
Rsubstrate untied_substrate 0 1m
.ends clTAP
