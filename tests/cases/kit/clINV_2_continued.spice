* clINV_2 from its schematic, ports in lower case on a continuation line
.subckt clINV_2
+ a y vdd vss
XMN0 y a vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMN1 y a vss vss sg13_lv_nmos w=0.69u l=0.13u ng=1 m=1
XMP0 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP1 y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends clINV_2
