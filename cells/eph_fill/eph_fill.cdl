* eph_fill: filler of one site, no devices
.SUBCKT eph_fill VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
