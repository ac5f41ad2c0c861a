* eph_fill_2: filler of two sites, no devices
.SUBCKT eph_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
