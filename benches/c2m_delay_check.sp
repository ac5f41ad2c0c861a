* eph_c2m_x1 extracted: OUTP delays at 0.05 ns input slew and 30 fF on each output, a second simulation beside char/
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.include ../extracted/eph_c2m_x1.spice
.include ../extracted/eph_cmlbias.spice

* VBN from a bias cell on its own supply; 20 to 80% in 50 ps is a 0 to 100% edge of 83.33 ps
Vdd VDD 0 1.2
Vbias vbias 0 1.2
Xbias VBN vbias 0 eph_cmlbias
Vin A 0 pulse(0 1.2 1n 83.33p 83.33p 2.9n 6n)
Xdut A OUTP OUTN VBN VDD 0 eph_c2m_x1
Cp OUTP 0 30f
Cn OUTN 0 30f

.control
set num_threads = 1
tran 0.1p 7n 0 1p
* OUTP's own levels before each edge give its threshold
meas tran low find v(OUTP) at=0.99n
meas tran high find v(OUTP) at=3.99n
let middle = (low + high) / 2
meas tran in_rise when v(A)=0.6 rise=1
meas tran out_rise when v(OUTP)=$&middle rise=1
meas tran in_fall when v(A)=0.6 fall=1
meas tran out_fall when v(OUTP)=$&middle fall=1
let rise_ns = (out_rise - in_rise) * 1e9
let fall_ns = (out_fall - in_fall) * 1e9
echo DELAYS eph_c2m_x1 $&rise_ns $&fall_ns
.endc
.end
