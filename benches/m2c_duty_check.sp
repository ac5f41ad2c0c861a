* eph_m2c_x1 and eph_m2c_x2 duty cycle by a second measure: the share of time that Z spends above VDD/2
Vdd VDD 0 {vdd}
Vbias vbias 0 {vdd}

* 20 ps edges centred on 0.5 and 1.0 ns, repeated from 0.01 ns every 1 ns, into both cells
Vp INP 0 pwl(0 {vdd - 0.2} 0.01n {vdd - 0.2} 0.49n {vdd - 0.2} 0.51n {vdd} 0.99n {vdd} 1.01n {vdd - 0.2} r=0.01n)
Vn INN 0 pwl(0 {vdd} 0.01n {vdd} 0.49n {vdd} 0.51n {vdd - 0.2} 0.99n {vdd - 0.2} 1.01n {vdd} r=0.01n)
Xbias_x1 VBN_x1 vbias 0 eph_cmlbias
Xdut_x1 INP INN Z_x1 VBN_x1 VDD 0 eph_m2c_x1
Cz_x1 Z_x1 0 10f
Xbias_x2 VBN_x2 vbias 0 eph_cmlbias
Xdut_x2 INP INN Z_x2 VBN_x2 VDD 0 eph_m2c_x2
Cz_x2 Z_x2 0 10f

* Probes that are 1 V while Z is above VDD/2
Babove_x1 above_x1 0 V = v(Z_x1) > v(VDD) / 2 ? 1 : 0
Babove_x2 above_x2 0 V = v(Z_x2) > v(VDD) / 2 ? 1 : 0

.control
tran 1p 10.1n 0 2p
foreach size x1 x2
  meas tran share avg v(above_$size) from=6.05n to=10.05n
  let duty = share * 100
  echo DUTY eph_m2c_$size $&duty
end
.endc
.end
