* eph_fill_4: filler of four sites, no devices
.SUBCKT eph_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
