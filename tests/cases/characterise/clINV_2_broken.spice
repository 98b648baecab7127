* ----------------------------------------------------------------------------
* clINV_2_broken.spice    clINV_2 netlist whose nMOS names no known model
* ----------------------------------------------------------------------------
.subckt clINV_2 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nokit w=0.69u l=0.13u
.ends clINV_2
