* ----------------------------------------------------------------------------
* clTAP_mos.spice    extracted clTAP with an nMOS from VDD to VSS
* ----------------------------------------------------------------------------
.subckt clTAP VDD VSS
Cw0 VDD VSS 2.835e-17
Cw1 VDD untied_substrate 1.1391e-16
Cw2 VSS untied_substrate 1.0615e-16
XMleak VDD VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clTAP
