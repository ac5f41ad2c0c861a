* Schematic copy of the planned eph_c2m_x1, a load for the bias benches until the cell is drawn
.subckt c2m_planned A OUTP OUTN VBN VDD VSS
* inverters give A and its complement at full swing
XIP1 an A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIN1 an A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XIP2 ap an VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XIN2 ap an VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* pair with rppd loads
XRP VDD OUTP VDD rppd w=0.5u l=2.6u
XRN VDD OUTN VDD rppd w=0.5u l=2.6u
XMA OUTN ap t VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMB OUTP an t VSS sg13_lv_nmos w=6u l=0.13u ng=4
* tail stack, as in eph_cmlbias
XMT t vbf m VSS sg13_lv_nmos w=24u l=0.13u ng=16
XMS m vbf VSS VSS sg13_lv_nmos w=8.1u l=0.5u ng=6
* local filter: four rppd units and a MOS capacitor
XRF1 VBN f1 VSS rppd w=0.5u l=2.6u
XRF2 f1 f2 VSS rppd w=0.5u l=2.6u
XRF3 f2 f3 VSS rppd w=0.5u l=2.6u
XRF4 f3 vbf VSS rppd w=0.5u l=2.6u
XCF VSS vbf VSS VSS sg13_lv_nmos w=6u l=1u ng=4
.ends
