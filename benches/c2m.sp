* eph_c2m_x1 static swing at each output, with VBN from one eph_cmlbias
Vdd VDD 0 {vdd}
Xbias VBN VDD 0 eph_cmlbias
Xdut A OUTP OUTN VBN VDD 0 eph_c2m_x1
Va A 0 0

* Each output drives one input of the planned eph_m2c_x1, a 6/0.13 um gate of its pair.
* A gate draws no static current, so this load cannot move the static swing.
XLP loadp OUTP tail 0 sg13_lv_nmos w=6u l=0.13u ng=4
XLN loadn OUTN tail 0 sg13_lv_nmos w=6u l=0.13u ng=4
Vload loadp 0 {vdd}
Vloadn loadn 0 {vdd}
Itail tail 0 0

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
