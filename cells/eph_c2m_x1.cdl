* eph_c2m_x1: CMOS input A to CML pair OUTP/OUTN, OUTP following A
.SUBCKT eph_c2m_x1 A OUTP OUTN VBN VDD VSS
*.PININFO A:I OUTP:O OUTN:O VBN:I VDD:B VSS:B
* inverters: an is the complement of A, ap follows A
MN1 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 ap an VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 ap an VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* pair with rppd loads, interleaved in the layout
*.PAIR MA MB
MA OUTN ap t VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
MB OUTP an t VSS sg13_lv_nmos w=6u l=0.13u ng=4 m=1
XRLN OUTN VDD VDD rppd w=0.5u l=2.6u
XRLP OUTP VDD VDD rppd w=0.5u l=2.6u
* tail stack, drawn in two halves of the upper device
MT1 t vbf m VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
MT2 t vbf m VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
MS m vbf VSS VSS sg13_lv_nmos w=8.1u l=0.5u ng=6 m=1
* local bias filter: four rppd units into a MOS capacitor
XRF1 VBN f1 VDD rppd w=0.5u l=2.6u
XRF2 f1 f2 VDD rppd w=0.5u l=2.6u
XRF3 f2 f3 VDD rppd w=0.5u l=2.6u
XRF4 f3 vbf VDD rppd w=0.5u l=2.6u
MCF VSS vbf VSS VSS sg13_lv_nmos w=6u l=1u ng=4 m=1
.ENDS
