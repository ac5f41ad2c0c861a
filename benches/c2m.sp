* eph_c2m_x1 static swing at each output, with VBN from one eph_cmlbias
Vdd VDD 0 {vdd}
Xbias VBN VDD 0 eph_cmlbias
Xdut A OUTP OUTN VBN VDD 0 eph_c2m_x1
Va A 0 0

* Each output drives one input of an eph_m2c_x1
Xload OUTP OUTN Z VBN VDD 0 eph_m2c_x1
Cz Z 0 10f

.control
op
let outp_low = v(OUTP)
let outn_high = v(OUTN)
let supply = v(VDD)
set outp_low = $&outp_low
set outn_high = $&outn_high
alter Va dc = $&supply
op
let swing_p = abs(v(OUTP) - $outp_low) * 1000
let swing_n = abs(v(OUTN) - $outn_high) * 1000
echo swing_mv = $&swing_p
echo swing_mv = $&swing_n
.endc
.end
