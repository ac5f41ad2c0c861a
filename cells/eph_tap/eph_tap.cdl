* eph_tap: well and substrate tie, no devices
.SUBCKT eph_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
