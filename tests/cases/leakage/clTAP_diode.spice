* ----------------------------------------------------------------------------
* clTAP_diode.spice    extracted clTAP with a plain diode from VSS to VDD
* ----------------------------------------------------------------------------
.subckt clTAP VDD VSS
Cw0 VDD VSS 2.835e-17
Cw1 VDD untied_substrate 1.1391e-16
Cw2 VSS untied_substrate 1.0615e-16
Dwell VSS VDD dwell
.model dwell d is=1e-18
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clTAP
