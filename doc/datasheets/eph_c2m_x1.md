# eph_c2m_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_c2m_x1 layout](eph_c2m_x1.png)

Timing, capacitance and leakage come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 33.6 um | 5.88 um | 70 | 197.6 um2 |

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
| tt | A to OUTP | cell_rise | 58.5 | 70.1 | 90.2 |
| tt | A to OUTP | cell_fall | 127.4 | 134.7 | 149.3 |
| tt | A to OUTP | rise_transition | 50.4 | 59.0 | 87.0 |
| tt | A to OUTP | fall_transition | 25.9 | 32.5 | 53.8 |
| tt | A to OUTN | cell_rise | 116.6 | 127.7 | 151.3 |
| tt | A to OUTN | cell_fall | 136.4 | 141.3 | 150.2 |
| tt | A to OUTN | rise_transition | 70.1 | 77.2 | 100.7 |
| tt | A to OUTN | fall_transition | 14.5 | 18.6 | 31.9 |
| ss | A to OUTP | cell_rise | 70.1 | 82.3 | 107.5 |
| ss | A to OUTP | cell_fall | 179.5 | 188.0 | 205.4 |
| ss | A to OUTP | rise_transition | 60.9 | 72.8 | 101.7 |
| ss | A to OUTP | fall_transition | 39.9 | 46.8 | 68.3 |
| ss | A to OUTN | cell_rise | 164.3 | 174.2 | 197.7 |
| ss | A to OUTN | cell_fall | 205.6 | 212.1 | 223.8 |
| ss | A to OUTN | rise_transition | 83.7 | 97.1 | 122.7 |
| ss | A to OUTN | fall_transition | 24.3 | 28.5 | 41.9 |

## Leakage

| Corner | Mean | States |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 2.52e+08 pW | !A: 2.52e+08 pW, A: 2.52e+08 pW |
| ss (ss, 1.08 V, 125 C) | 1.77e+08 pW | !A: 1.77e+08 pW, A: 1.77e+08 pW |

## Specification

| Row | Figure | Min | Max | Unit |
|---|---|---|---|---|
| c2m_swing | c2m.swing_mv | 1.5 | 450 | mV |
| c2m_swing_band | c2m.swing_mv | 200 | 450 | mV |

Whether each row is met stands in the last sign-off run and in `signoff/pending`.
