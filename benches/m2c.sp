* eph_m2c_x1 and eph_m2c_x2 duty cycle of Z for a 1 GHz square input of 200 mV single-ended swing, 20 ps edges, into 10 fF
Vdd VDD 0 {vdd}
Vbias vbias 0 {vdd}

* Each cell has its own inputs, bias cell and load, so that the charge of each
* input source is its own cell's alone
Xbias_x1 VBN_x1 vbias 0 eph_cmlbias
Vp_x1 INP_x1 0 pulse({vdd - 0.2} {vdd} 0.2n 20p 20p 480p 1n)
Vn_x1 INN_x1 0 pulse({vdd} {vdd - 0.2} 0.2n 20p 20p 480p 1n)
Xdut_x1 INP_x1 INN_x1 Z_x1 VBN_x1 VDD 0 eph_m2c_x1
Cz_x1 Z_x1 0 10f

Xbias_x2 VBN_x2 vbias 0 eph_cmlbias
Vp_x2 INP_x2 0 pulse({vdd - 0.2} {vdd} 0.2n 20p 20p 480p 1n)
Vn_x2 INN_x2 0 pulse({vdd} {vdd - 0.2} 0.2n 20p 20p 480p 1n)
Xdut_x2 INP_x2 INN_x2 Z_x2 VBN_x2 VDD 0 eph_m2c_x2
Cz_x2 Z_x2 0 10f

.control
* Only the vectors that the measures read are kept, which saves time. A
* measure of any other vector fails until it is added here.
save v(VDD) v(Z_x1) i(Vp_x1) i(Vn_x1) v(Z_x2) i(Vp_x2) i(Vn_x2)

* Keep the 2 ps limit. At 3 ps the capacitances move by about 0.15 %, mostly
* from integ's Simpson's rule over the short steps after each input edge. The
* run stops 0.2 ns after Z's fifth rise at ss, the last edge timed.
tran 1p 4.7n 0 2p
let half = v(VDD)[0] / 2

* Each cell's figures follow a line that names it
foreach size x1 x2
  echo CELL eph_m2c_$size

  * Z is judged at VDD/2, and the duty cycle is its high time over its first
  * four periods. The bias cells start from their operating point, so these
  * give the duty cycle of later periods within 0.03 point.
  meas tran first when v(Z_$size)=$&half rise=1
  meas tran last when v(Z_$size)=$&half rise=5
  meas tran fall1 when v(Z_$size)=$&half fall=1
  meas tran fall2 when v(Z_$size)=$&half fall=2
  meas tran fall3 when v(Z_$size)=$&half fall=3
  meas tran fall4 when v(Z_$size)=$&half fall=4
  meas tran rise2 when v(Z_$size)=$&half rise=2
  meas tran rise3 when v(Z_$size)=$&half rise=3
  meas tran rise4 when v(Z_$size)=$&half rise=4
  let duty = (fall1 - first + fall2 - rise2 + fall3 - rise3 + fall4 - rise4) / (last - first) * 100
  echo duty_pct = $&duty

  * Input capacitance as the charge that each input draws over its 200 mV step,
  * from the start of one edge to the start of the next, while the other input
  * makes the complementary step
  * The charges settle more slowly than Z, so the windows lie in the third
  * period, within 0.013 % of later periods. Keep every window clear of 1.86,
  * 3.73 and 7.45 ns, the powers of two in seconds. There the resolution of
  * double-precision times coarsens, integ regroups its Simpson steps, and a
  * capacitance moves by up to 0.09 %.
  meas tran q_inp_rise integ i(Vp_$size) from=2.19n to=2.69n
  meas tran q_inn_fall integ i(Vn_$size) from=2.19n to=2.69n
  meas tran q_inp_fall integ i(Vp_$size) from=2.69n to=3.19n
  meas tran q_inn_rise integ i(Vn_$size) from=2.69n to=3.19n
  let inp_rise_ff = abs(q_inp_rise) / 0.2 * 1e15
  let inn_fall_ff = abs(q_inn_fall) / 0.2 * 1e15
  let inp_fall_ff = abs(q_inp_fall) / 0.2 * 1e15
  let inn_rise_ff = abs(q_inn_rise) / 0.2 * 1e15
  echo inp_rise_cap_ff = $&inp_rise_ff
  echo inn_fall_cap_ff = $&inn_fall_ff
  echo inp_fall_cap_ff = $&inp_fall_ff
  echo inn_rise_cap_ff = $&inn_rise_ff

  * The larger over the smaller on each edge of INP
  let ratio_rise = inp_rise_ff / inn_fall_ff
  if inn_fall_ff > inp_rise_ff
    let ratio_rise = inn_fall_ff / inp_rise_ff
  end
  let ratio_fall = inp_fall_ff / inn_rise_ff
  if inn_rise_ff > inp_fall_ff
    let ratio_fall = inn_rise_ff / inp_fall_ff
  end
  echo input_cap_ratio = $&ratio_rise
  echo input_cap_ratio = $&ratio_fall
end
.endc
.end
