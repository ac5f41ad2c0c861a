* eph_inv_x1 extracted, one thread: the transient that sizes the CI budget
.lib cornerMOSlv.lib mos_tt
.include ../extracted/eph_inv_x1.spice

.param vdd = 1.2
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin A 0 pulse(0 {vdd} 0.1n 20p 20p 0.98n 2n)
Xdut A Y VDD VSS eph_inv_x1
Cload Y 0 10f

.control
set num_threads = 1
tran 1p 10n
meas tran fall_ps trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
meas tran rise_ps trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
print fall_ps * 1e12 rise_ps * 1e12
.endc
.end
