* eph_inv_x1 extracted: both delays at 0.05 ns input slew and 30 fF, a second simulation beside char/
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ../extracted/eph_inv_x1.spice

* 20 to 80% in 50 ps is a 0 to 100% edge of 83.33 ps
Vdd VDD 0 1.2
Vss VSS 0 0
Vin A 0 pulse(0 1.2 0.5n 83.33p 83.33p 1.9n 4n)
Xdut A Y VDD VSS eph_inv_x1
Cload Y 0 30f

.control
set num_threads = 1
tran 0.1p 4.5n 0 1p
meas tran in_rise when v(A)=0.6 rise=1
meas tran out_fall when v(Y)=0.6 fall=1
meas tran in_fall when v(A)=0.6 fall=1
meas tran out_rise when v(Y)=0.6 rise=1
let fall_ns = (out_fall - in_rise) * 1e9
let rise_ns = (out_rise - in_fall) * 1e9
echo DELAYS eph_inv_x1 $&rise_ns $&fall_ns
.endc
.end
