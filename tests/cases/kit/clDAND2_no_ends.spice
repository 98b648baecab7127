* clDAND2 from its schematic, with the .ends line lost
.subckt clDAND2 A B CK Y VDD VSS
XMP0 X CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN2 N2 CK VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMN0 X A N1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMN1 N1 B N2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN3 Y X VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
