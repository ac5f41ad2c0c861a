* eph_cmlbias: replica bias for the CML tails
.SUBCKT eph_cmlbias VBN VDD VSS
*.PININFO VBN:O VDD:B VSS:B
* divider: 5/6 VDD for the clock replica, 3/4 VDD as the reference
XRD1 VDD d1 VDD rppd w=0.5u l=2.6u
XRD2 d1 clkhi VDD rppd w=0.5u l=2.6u
XRD3 clkhi ref VDD rppd w=0.5u l=2.6u
XRD4 ref e1 VDD rppd w=0.5u l=2.6u
XRD5 e1 e2 VDD rppd w=0.5u l=2.6u
XRD6 e2 e3 VDD rppd w=0.5u l=2.6u
XRD7 e3 e4 VDD rppd w=0.5u l=2.6u
XRD8 e4 e5 VDD rppd w=0.5u l=2.6u
XRD9 e5 e6 VDD rppd w=0.5u l=2.6u
XRD10 e6 e7 VDD rppd w=0.5u l=2.6u
XRD11 e7 e8 VDD rppd w=0.5u l=2.6u
XRD12 e8 VSS VDD rppd w=0.5u l=2.6u
* replica of the latch's conducting half
XRL VDD rep VDD rppd w=0.5u l=2.6u
MD rep VDD s VSS sg13_lv_nmos w=18u l=0.13u ng=12 m=1
MC s clkhi t VSS sg13_lv_nmos w=30u l=0.13u ng=20 m=1
MT t VBN m VSS sg13_lv_nmos w=24u l=0.13u ng=16 m=1
MB m VBN VSS VSS sg13_lv_nmos w=8.1u l=0.5u ng=6 m=1
* amplifier: rep on the diode side, so VBN rises with rep
*.PAIR M1 M2
M1 o1 rep ta VSS sg13_lv_nmos w=2.8u l=0.25u ng=2 m=1
M2 VBN ref ta VSS sg13_lv_nmos w=2.8u l=0.25u ng=2 m=1
M3 o1 o1 VDD VDD sg13_lv_pmos w=8.1u l=0.5u ng=6 m=1
M4 VBN o1 VDD VDD sg13_lv_pmos w=8.1u l=0.5u ng=6 m=1
M5 ta nb VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1 m=1
* always-on tail bias: eight units into a diode
XRB1 nb b1 VDD rppd w=0.5u l=2.6u
XRB2 b1 b2 VDD rppd w=0.5u l=2.6u
XRB3 b2 b3 VDD rppd w=0.5u l=2.6u
XRB4 b3 b4 VDD rppd w=0.5u l=2.6u
XRB5 b4 b5 VDD rppd w=0.5u l=2.6u
XRB6 b5 b6 VDD rppd w=0.5u l=2.6u
XRB7 b6 b7 VDD rppd w=0.5u l=2.6u
XRB8 b7 VDD VDD rppd w=0.5u l=2.6u
M6 nb nb VSS VSS sg13_lv_nmos w=1.4u l=1u ng=1 m=1
* dominant pole of the loop
MCAP1 VSS VBN VSS VSS sg13_lv_nmos w=4.5u l=2u ng=3 m=1
MCAP2 VSS VBN VSS VSS sg13_lv_nmos w=3u l=2u ng=2 m=1
.ENDS
