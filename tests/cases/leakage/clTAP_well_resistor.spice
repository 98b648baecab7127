* ----------------------------------------------------------------------------
* clTAP_well_resistor.spice    resistor from VDD to a net that is no port
* ----------------------------------------------------------------------------
.subckt clTAP VDD VSS
Cw0 VDD VSS 2.835e-17
Cw1 VDD untied_substrate 1.1391e-16
Cw2 VSS untied_substrate 1.0615e-16
Rwell VDD well_0 10k
Rfloat0 untied_substrate 0 1e15
Rfloat1 well_0 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clTAP
