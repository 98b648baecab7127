* ----------------------------------------------------------------------------
* clDAND2.cdl    footed domino AND2, no keeper
* ----------------------------------------------------------------------------
.SUBCKT clDAND2 A B CK Y VDD VSS
*.PININFO A:I B:I CK:I Y:O VDD:P VSS:G

* precharge and foot
MP0 X CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 N2 CK VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1

* evaluate stack
MN0 X A N1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
MN1 N1 B N2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1

* output stage
MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 Y X VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
.ENDS clDAND2
