* eph_tie: constant HI and LO, each driven through a device
.SUBCKT eph_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 a a VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 b a VDD VDD sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
MN1 LO b VSS VSS sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
MP1 HI LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
