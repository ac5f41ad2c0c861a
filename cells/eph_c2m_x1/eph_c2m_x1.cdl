* eph_c2m_x1: CMOS input A to CML pair OUTP/OUTN, OUTP following A
.SUBCKT eph_c2m_x1 A OUTP OUTN VBN VDD VSS
*.PININFO A:I OUTP:O OUTN:O VBN:I VDD:B VSS:B
* splitter: A buffered, then an inverter against an always-on transmission gate,
* then a final inverter on each side; ap follows A, an is its complement
MN0 buffered A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
MP0 buffered A VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=2 m=1
MN1 inverted buffered VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
MP1 inverted buffered VDD VDD sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
MNT passed VDD buffered VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
MPT passed VSS buffered VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 ap passed VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
MP2 ap passed VDD VDD sg13_lv_pmos w=2.9u l=0.13u ng=2 m=1
MN3 an inverted VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
MP3 an inverted VDD VDD sg13_lv_pmos w=2.9u l=0.13u ng=2 m=1
* pair with rppd loads, interleaved in the layout
*.PAIR MA MB
MA OUTN ap t VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
MB OUTP an t VSS sg13_lv_nmos w=3u l=0.13u ng=2 m=1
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
