* ----------------------------------------------------------------------------
* clTIE_cross_coupled.cdl    first clTIE, cross-coupled pair
* ----------------------------------------------------------------------------
.SUBCKT clTIE HI LO VDD VSS
*.PININFO HI:O LO:O VDD:P VSS:G
MP0 HI LO VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN0 LO HI VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
.ENDS clTIE
