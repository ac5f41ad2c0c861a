# eph_c2m_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_c2m_x1 layout](eph_c2m_x1.png)

Timing, capacitance and leakage come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 35.04 um | 5.88 um | 73 | 206 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| A | input | signal | 4.07 fF | 3.95 fF |
| OUTP | output | signal |  |  |
| OUTN | output | signal |  |  |
| VBN | input | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `OUTP = A`, `OUTN = !A`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| MN1 | sg13_lv_nmos | 0.74u | 0.13u | 1 |
| MP1 | sg13_lv_pmos | 1.12u | 0.13u | 1 |
| MN2 | sg13_lv_nmos | 0.74u | 0.13u | 1 |
| MP2 | sg13_lv_pmos | 1.12u | 0.13u | 1 |
| MA | sg13_lv_nmos | 6u | 0.13u | 4 |
| MB | sg13_lv_nmos | 6u | 0.13u | 4 |
| XRLN | rppd | 0.5u | 2.6u | 1 |
| XRLP | rppd | 0.5u | 2.6u | 1 |
| MT1 | sg13_lv_nmos | 12u | 0.13u | 8 |
| MT2 | sg13_lv_nmos | 12u | 0.13u | 8 |
| MS | sg13_lv_nmos | 8.1u | 0.5u | 6 |
| XRF1 | rppd | 0.5u | 2.6u | 1 |
| XRF2 | rppd | 0.5u | 2.6u | 1 |
| XRF3 | rppd | 0.5u | 2.6u | 1 |
| XRF4 | rppd | 0.5u | 2.6u | 1 |
| MCF | sg13_lv_nmos | 6u | 1u | 4 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | A to OUTP | cell_rise | 56.7 | 69.1 | 90.3 |
| tt | A to OUTP | cell_fall | 122.7 | 130.0 | 144.4 |
| tt | A to OUTP | rise_transition | 52.6 | 60.8 | 83.7 |
| tt | A to OUTP | fall_transition | 23.6 | 29.3 | 48.8 |
| tt | A to OUTN | cell_rise | 107.8 | 117.9 | 142.0 |
| tt | A to OUTN | cell_fall | 130.6 | 135.3 | 143.7 |
| tt | A to OUTN | rise_transition | 63.5 | 70.5 | 93.5 |
| tt | A to OUTN | fall_transition | 13.0 | 16.6 | 28.5 |
| ss | A to OUTP | cell_rise | 68.3 | 80.7 | 106.6 |
| ss | A to OUTP | cell_fall | 172.7 | 181.2 | 198.5 |
| ss | A to OUTP | rise_transition | 62.0 | 73.8 | 102.9 |
| ss | A to OUTP | fall_transition | 36.7 | 42.8 | 62.5 |
| ss | A to OUTN | cell_rise | 154.7 | 164.2 | 186.7 |
| ss | A to OUTN | cell_fall | 196.4 | 202.8 | 214.0 |
| ss | A to OUTN | rise_transition | 67.0 | 86.1 | 114.2 |
| ss | A to OUTN | fall_transition | 22.0 | 25.9 | 38.1 |

## Leakage

| Corner | Mean | States |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 2.52e+08 pW | !A: 2.52e+08 pW, A: 2.52e+08 pW |
| ss (ss, 1.08 V, 125 C) | 1.78e+08 pW | !A: 1.78e+08 pW, A: 1.78e+08 pW |

## Specification

| Row | Figure | Min | Max | Unit |
|---|---|---|---|---|
| c2m_swing | c2m.swing_mv | 1.5 | 450 | mV |
| c2m_swing_band | c2m.swing_mv | 200 | 450 | mV |

Whether each row is met stands in the last sign-off run and in `signoff/pending`.
