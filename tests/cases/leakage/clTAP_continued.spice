* ----------------------------------------------------------------------------
* clTAP_continued.spice    a MOS whose parameters run on a continuation line
* ----------------------------------------------------------------------------
.subckt clTAP VDD VSS
Cw0 VDD VSS 2.835e-17
XM0 VDD VSS VSS
+ VSS sg13_lv_nmos w=0.15u l=0.13u
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clTAP
