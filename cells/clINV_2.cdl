* ----------------------------------------------------------------------------
* clINV_2.cdl    inverter, two fingers each side
* ----------------------------------------------------------------------------
.SUBCKT clINV_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MN1 Y A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS clINV_2
