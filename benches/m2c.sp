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
tran 1p 9.2n 0 2p
let half = v(VDD)[0] / 2

* Each cell's figures follow a line that names it
foreach size x1 x2
  echo CELL eph_m2c_$size

  * Z is judged at VDD/2, and the duty cycle is its high time over four periods after five to settle
  meas tran first when v(Z_$size)=$&half rise=5
  meas tran last when v(Z_$size)=$&half rise=9
  meas tran fall5 when v(Z_$size)=$&half fall=5
  meas tran fall6 when v(Z_$size)=$&half fall=6
  meas tran fall7 when v(Z_$size)=$&half fall=7
  meas tran fall8 when v(Z_$size)=$&half fall=8
  meas tran rise6 when v(Z_$size)=$&half rise=6
  meas tran rise7 when v(Z_$size)=$&half rise=7
  meas tran rise8 when v(Z_$size)=$&half rise=8
  let duty = (fall5 - first + fall6 - rise6 + fall7 - rise7 + fall8 - rise8) / (last - first) * 100
  echo duty_pct = $&duty

  * Input capacitance as the charge that each input draws over its 200 mV step,
  * from the start of one edge to the start of the next, while the other input
  * makes the complementary step
  meas tran q_inp_rise integ i(Vp_$size) from=5.19n to=5.69n
  meas tran q_inn_fall integ i(Vn_$size) from=5.19n to=5.69n
  meas tran q_inp_fall integ i(Vp_$size) from=5.69n to=6.19n
  meas tran q_inn_rise integ i(Vn_$size) from=5.69n to=6.19n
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
