* cml_msff: schematic stand-in for eph_cmlmsff to time ngspice runs, not a design

* Series-gated latch, k = 1.22 times the replica stack of eph_cmlbias
* It is open while CK is high. Its loads are rppd k times as wide, for R_L / k.
.subckt cml_latch D DN CK CKN Q QN VBF VDD VSS
* loads
XRLP VDD Q VDD rppd w=0.61u l=2.6u
XRLN VDD QN VDD rppd w=0.61u l=2.6u
* data pair
XD1 QN D sd VSS sg13_lv_nmos w=21.96u l=0.13u ng=15
XD2 Q DN sd VSS sg13_lv_nmos w=21.96u l=0.13u ng=15
* hold pair
XH1 QN Q sh VSS sg13_lv_nmos w=29u l=0.13u ng=19
XH2 Q QN sh VSS sg13_lv_nmos w=29u l=0.13u ng=19
* clock pair
XC1 sd CK t VSS sg13_lv_nmos w=36.6u l=0.13u ng=24
XC2 sh CKN t VSS sg13_lv_nmos w=36.6u l=0.13u ng=24
* tail stack
XT t VBF m VSS sg13_lv_nmos w=29.28u l=0.13u ng=20
XB m VBF VSS VSS sg13_lv_nmos w=9.882u l=0.5u ng=7
.ends cml_latch

* Clock input buffer at three times the latch's current
* Its loads hang from R_CM, two thirds of a load, so that the clock's high level
* sits VDD/6 below VDD, where the replica of eph_cmlbias holds its clock gate.
.subckt cml_clock_buffer CKI CKIN CK CKN VBF VDD VSS
* loads
XRCM VDD cm VDD rppd w=2.745u l=2.6u
XRLP cm CK VDD rppd w=1.83u l=2.6u
XRLN cm CKN VDD rppd w=1.83u l=2.6u
* input pair
XI1 CKN CKI t VSS sg13_lv_nmos w=65.88u l=0.13u ng=44
XI2 CK CKIN t VSS sg13_lv_nmos w=65.88u l=0.13u ng=44
* tail stack
XT t VBF m VSS sg13_lv_nmos w=87.84u l=0.13u ng=58
XB m VBF VSS VSS sg13_lv_nmos w=29.65u l=0.5u ng=21
.ends cml_clock_buffer

* Flip-flop, the master open while CKI is high and the slave while it is low
* QM and QMN are ports so that a bench can strike the master's outputs.
.subckt cml_msff D DN CKI CKIN Q QN QM QMN VBN VDD VSS
Xbuffer CKI CKIN ck ckn vbf VDD VSS cml_clock_buffer
Xmaster D DN ck ckn QM QMN vbf VDD VSS cml_latch
Xslave QM QMN ckn ck Q QN vbf VDD VSS cml_latch
* local bias filter: four rppd units into a MOS capacitor
XRF1 VBN f1 VDD rppd w=0.5u l=2.6u
XRF2 f1 f2 VDD rppd w=0.5u l=2.6u
XRF3 f2 f3 VDD rppd w=0.5u l=2.6u
XRF4 f3 vbf VDD rppd w=0.5u l=2.6u
XCF VSS vbf VSS VSS sg13_lv_nmos w=6u l=1u ng=4
.ends cml_msff

* Latch core with the flip-flop's local bias filter, as a load that holds its state on VBN
.subckt cml_latch_core D DN CK CKN Q QN VBN VDD VSS
Xlatch D DN CK CKN Q QN vbf VDD VSS cml_latch
XRF1 VBN f1 VDD rppd w=0.5u l=2.6u
XRF2 f1 f2 VDD rppd w=0.5u l=2.6u
XRF3 f2 f3 VDD rppd w=0.5u l=2.6u
XRF4 f3 vbf VDD rppd w=0.5u l=2.6u
XCF VSS vbf VSS VSS sg13_lv_nmos w=6u l=1u ng=4
.ends cml_latch_core
