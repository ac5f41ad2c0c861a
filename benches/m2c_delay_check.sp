* eph_m2c_x1 and eph_m2c_x2 extracted: Z delays from INP at 0.05 ns input slew and 30 fF, a second simulation beside char/
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.include ../extracted/eph_m2c_x1.spice
.include ../extracted/eph_m2c_x2.spice
.include ../extracted/eph_cmlbias.spice

* VBN from a bias cell on its own supply for each cell. INP and INN are
* complements between VDD - 0.2 V and VDD, and 20 to 80% in 50 ps is a 0 to
* 100% edge of 83.33 ps.
Vdd VDD 0 1.2
Vbias vbias 0 1.2
Vp INP 0 pulse(1.0 1.2 1n 83.33p 83.33p 1.9n 4n)
Vn INN 0 pulse(1.2 1.0 1n 83.33p 83.33p 1.9n 4n)
Xbias_x1 VBN_x1 vbias 0 eph_cmlbias
Xdut_x1 INP INN Z_x1 VBN_x1 VDD 0 eph_m2c_x1
Cz_x1 Z_x1 0 30f
Xbias_x2 VBN_x2 vbias 0 eph_cmlbias
Xdut_x2 INP INN Z_x2 VBN_x2 VDD 0 eph_m2c_x2
Cz_x2 Z_x2 0 30f

.control
set num_threads = 1
tran 0.2p 4.5n 0 2p
* INP at the middle of its swing, Z at VDD/2
meas tran in_rise when v(INP)=1.1 rise=1
meas tran in_fall when v(INP)=1.1 fall=1
foreach size x1 x2
  meas tran out_rise when v(Z_$size)=0.6 rise=1
  meas tran out_fall when v(Z_$size)=0.6 fall=1
  let rise_ns = (out_rise - in_rise) * 1e9
  let fall_ns = (out_fall - in_fall) * 1e9
  echo DELAYS eph_m2c_$size $&rise_ns $&fall_ns
end
.endc
.end
