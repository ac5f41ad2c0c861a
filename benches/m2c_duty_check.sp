* eph_m2c_x1 duty cycle by a second measure: the share of time that Z spends above VDD/2
Vdd VDD 0 {vdd}
Vbias vbias 0 {vdd}
Xbias VBN vbias 0 eph_cmlbias
* 20 ps edges centred on 0.5 and 1.0 ns, repeated from 0.01 ns every 1 ns
Vp INP 0 pwl(0 {vdd - 0.2} 0.01n {vdd - 0.2} 0.49n {vdd - 0.2} 0.51n {vdd} 0.99n {vdd} 1.01n {vdd - 0.2} r=0.01n)
Vn INN 0 pwl(0 {vdd} 0.01n {vdd} 0.49n {vdd} 0.51n {vdd - 0.2} 0.99n {vdd - 0.2} 1.01n {vdd} r=0.01n)
Xdut INP INN Z VBN VDD 0 eph_m2c_x1
Cz Z 0 10f
* Probe that is 1 V while Z is above VDD/2
Babove above 0 V = v(Z) > v(VDD) / 2 ? 1 : 0

.control
tran 1p 10.1n 0 2p
meas tran share avg v(above) from=6.05n to=10.05n
let duty = share * 100
echo DUTY $&duty
.endc
.end
