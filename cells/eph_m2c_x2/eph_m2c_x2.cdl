* eph_m2c_x2: CML pair INP/INN to CMOS output Z, Z following INP, four times the output drive of eph_m2c_x1
.SUBCKT eph_m2c_x2 INP INN Z VBN VDD VSS
*.PININFO INP:I INN:I Z:O VBN:I VDD:B VSS:B
* two half pairs with PMOS mirror loads, each interleaved in the layout
* y follows INP, and w, its complement, comes from the half with swapped gates
*.PAIR M1 M2
M1 xy INP ty VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
M2 y INN ty VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
M3 xy xy VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
M4 y xy VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
*.PAIR M5 M6
M5 xw INN tw VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
M6 w INP tw VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
M7 xw xw VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
M8 w xw VDD VDD sg13_lv_pmos w=2.7u l=0.13u ng=2 m=1
* tail stack: each upper half feeds one pair, both over MS
MT1 tw vbf m VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
MT2 ty vbf m VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
MS m vbf VSS VSS sg13_lv_nmos w=8.1u l=0.5u ng=6 m=1
* local bias filter: four rppd units into a MOS capacitor
XRF1 VBN f1 VDD rppd w=0.5u l=2.6u
XRF2 f1 f2 VDD rppd w=0.5u l=2.6u
XRF3 f2 f3 VDD rppd w=0.5u l=2.6u
XRF4 f3 vbf VDD rppd w=0.5u l=2.6u
MCF VSS vbf VSS VSS sg13_lv_nmos w=6u l=1u ng=4 m=1
* inverters: the first with its threshold in the middle of y's swing, twice as
* wide as eph_m2c_x1's, the second four times as wide, each in fingers of
* eph_m2c_x1's width
MN1 yb y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
MP1 yb y VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
MN2 Z yb VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP2 Z yb VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
* matching inverter on w as in eph_m2c_x1. The charge that each input draws
* hardly depends on the load of y and w, so it stays half the first inverter.
MN3 wb w VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP3 wb w VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ENDS
