* eph_c2m_x1 static swing, skew and duty-cycle distortion, with VBN from one eph_cmlbias
Vdd VDD 0 {vdd}
Xbias VBN VDD 0 eph_cmlbias
Xdut A OUTP OUTN VBN VDD 0 eph_c2m_x1

* A CMOS edge of 0.05 ns from 20 to 80%, rising at 0.5 ns and falling at 2 ns
Va A 0 dc 0 pulse(0 {vdd} 0.5n 83.33p 83.33p 1.417n 4n)

* Each output drives one input of an eph_m2c_x1
Xload OUTP OUTN Z VBN VDD 0 eph_m2c_x1
Cz Z 0 10f

.control
* Static levels with A held low, then high
op
let supply = v(VDD)
let outp_low = v(OUTP)
let outn_high = v(OUTN)
set supply = $&supply
set outp_low = $&outp_low
set outn_high = $&outn_high
alter Va dc = $supply
op
let swing_p = abs(v(OUTP) - $outp_low) * 1000
let swing_n = abs(v(OUTN) - $outn_high) * 1000
echo swing_mv = $&swing_p
echo swing_mv = $&swing_n
set swing_p = $&swing_p
set swing_n = $&swing_n
alter Va dc = 0

* Edges only where both outputs swing, since an output that stays put has no
* crossing to time. The skew and distortion rows then have no value and fail.
if $swing_p > 20
if $swing_n > 20
tran 1p 3.2n 0 2p
meas tran p_low find v(OUTP) at=0.45n
meas tran n_high find v(OUTN) at=0.45n
meas tran p_high find v(OUTP) at=1.95n
meas tran n_low find v(OUTN) at=1.95n
let a_half = $supply / 2
let p_half = (p_low + p_high) / 2
let n_half = (n_low + n_high) / 2
meas tran a_rise when v(A)=$&a_half rise=1
meas tran a_fall when v(A)=$&a_half fall=1
meas tran p_rise when v(OUTP)=$&p_half rise=1
meas tran p_fall when v(OUTP)=$&p_half fall=1
meas tran n_fall when v(OUTN)=$&n_half fall=1
meas tran n_rise when v(OUTN)=$&n_half rise=1
meas tran x_rise when v(OUTP)=v(OUTN) rise=1
meas tran x_fall when v(OUTP)=v(OUTN) fall=1
meas tran tail_rise min v(xdut.t) from=0.45n to=1.5n
meas tran tail_fall min v(xdut.t) from=1.95n to=3.2n

* Skew of the two outputs on each edge of A, and rise against fall of their crossing
let skew_rise = abs((p_rise - a_rise) - (n_fall - a_rise)) * 1e12
let skew_fall = abs((p_fall - a_fall) - (n_rise - a_fall)) * 1e12
let skew = skew_rise
if skew_fall > skew_rise
  let skew = skew_fall
end
let dcd = abs((x_rise - a_rise) - (x_fall - a_fall)) * 1e12
let tail_min = tail_rise
if tail_fall < tail_rise
  let tail_min = tail_fall
end
echo skew_ps = $&skew
echo dcd_ps = $&dcd
echo tail_min_v = $&tail_min
end
end
.endc
.end
