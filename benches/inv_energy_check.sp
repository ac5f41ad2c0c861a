* eph_inv_x1 energy from VDD on each output edge at 0.05 ns input slew and 12 fF, a second simulation beside char/

* 20 to 80% in 50 ps is a 0 to 100% edge of 83.33 ps
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin A 0 pulse(0 {vdd} 0.5n 83.33p 83.33p 1.9n 4n)
Xdut A Y VDD VSS eph_inv_x1
Cload Y 0 12f

* Y falls after the input's rise at 0.5 ns and rises after its fall at 2.48 ns.
* Each window runs from before its input edge to before the next one, less the
* standing current of the state that it starts in.
.control
set num_threads = 1
tran 0.1p 4.5n 0 1p
meas tran supply find v(VDD) at=0.4n
meas tran ihigh find i(Vdd) at=0.4n
meas tran ilow find i(Vdd) at=2.4n
meas tran qfall integ i(Vdd) from=0.4n to=2.4n
meas tran qrise integ i(Vdd) from=2.4n to=4.4n
let rise_fj = -supply * (qrise - ilow * 2n) * 1e15
let fall_fj = -supply * (qfall - ihigh * 2n) * 1e15
echo ENERGIES $&rise_fj $&fall_fj
.endc
.end
