* ----------------------------------------------------------------------------
* clTAP_other_cell.spice    a netlist that defines clFILL_1 only
* ----------------------------------------------------------------------------
.subckt clFILL_1 VDD VSS
Cw0 VDD VSS 2.835e-17
.ends clFILL_1
