* ----------------------------------------------------------------------------
* clFILL_pair_r1t2_r270g.spice    two fills, 1.2 Tohm and 270 Gohm on VDD
* ----------------------------------------------------------------------------
.subckt clFILL_1 VDD VSS
Cw0 VDD VSS 4.52e-18
Rleak VDD VSS 1.2T
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clFILL_1

.subckt clFILL_8 VDD VSS
Cw0 VDD VSS 3.618e-17
Rleak VDD VSS 270g
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends clFILL_8
