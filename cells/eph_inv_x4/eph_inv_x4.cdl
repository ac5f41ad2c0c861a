* eph_inv_x4: inverter, four times the drive of eph_inv_x1
.SUBCKT eph_inv_x4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
