* ----------------------------------------------------------------------------
* clTIE.cdl    tie-high and tie-low with diode-set gates
* ----------------------------------------------------------------------------
.SUBCKT clTIE HI LO VDD VSS
*.PININFO HI:O LO:O VDD:P VSS:G

* HI side
MN1 NG NG VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
MP1 HI NG VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1

* LO side
MP0 PG PG VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MN0 LO PG VSS VSS sg13_lv_nmos w=0.52u l=0.13u ng=1 m=1
.ENDS clTIE
