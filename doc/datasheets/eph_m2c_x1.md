# eph_m2c_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_m2c_x1 layout](eph_m2c_x1.png)

Timing, capacitance and leakage come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 34.08 um | 5.88 um | 71 | 200.4 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| INP | input | signal | 9.18 fF | 8.97 fF |
| INN | input | signal | 25.5 fF | 23.9 fF |
| Z | output | signal |  |  |
| VBN | input | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `Z = INP`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| M1 | sg13_lv_nmos | 6u | 0.13u | 4 |
| M2 | sg13_lv_nmos | 6u | 0.13u | 4 |
| M3 | sg13_lv_pmos | 5.4u | 0.13u | 4 |
| M4 | sg13_lv_pmos | 5.4u | 0.13u | 4 |
| MT1 | sg13_lv_nmos | 12u | 0.13u | 8 |
| MT2 | sg13_lv_nmos | 12u | 0.13u | 8 |
| MS | sg13_lv_nmos | 8.1u | 0.5u | 6 |
| XRF1 | rppd | 0.5u | 2.6u | 1 |
| XRF2 | rppd | 0.5u | 2.6u | 1 |
| XRF3 | rppd | 0.5u | 2.6u | 1 |
| XRF4 | rppd | 0.5u | 2.6u | 1 |
| MCF | sg13_lv_nmos | 6u | 1u | 4 |
| MN1 | sg13_lv_nmos | 0.5u | 0.13u | 1 |
| MP1 | sg13_lv_pmos | 1.4u | 0.13u | 1 |
| MN2 | sg13_lv_nmos | 0.74u | 0.13u | 1 |
| MP2 | sg13_lv_pmos | 1.12u | 0.13u | 1 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | INP to Z | cell_rise | 157.8 | 181.7 | 232.2 |
| tt | INP to Z | cell_fall | 172.1 | 193.9 | 235.0 |
| tt | INP to Z | rise_transition | 33.8 | 62.8 | 133.1 |
| tt | INP to Z | fall_transition | 33.3 | 53.4 | 103.3 |
| tt | INN to Z | cell_rise | 157.8 | 181.7 | 232.2 |
| tt | INN to Z | cell_fall | 172.1 | 193.9 | 235.0 |
| tt | INN to Z | rise_transition | 33.8 | 62.8 | 133.1 |
| tt | INN to Z | fall_transition | 33.3 | 53.4 | 103.3 |
| ss | INP to Z | cell_rise | 246.4 | 284.1 | 363.1 |
| ss | INP to Z | cell_fall | 226.7 | 260.7 | 328.5 |
| ss | INP to Z | rise_transition | 53.2 | 98.1 | 206.8 |
| ss | INP to Z | fall_transition | 48.8 | 83.7 | 168.7 |
| ss | INN to Z | cell_rise | 246.4 | 284.1 | 363.1 |
| ss | INN to Z | cell_fall | 226.7 | 260.7 | 328.5 |
| ss | INN to Z | rise_transition | 53.2 | 98.1 | 206.8 |
| ss | INN to Z | fall_transition | 48.8 | 83.7 | 168.7 |

## Leakage

| Corner | Mean | States |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 2.45e+08 pW | !INP&INN: 2.42e+08 pW, INP&!INN: 2.48e+08 pW |
| ss (ss, 1.08 V, 125 C) | 1.7e+08 pW | !INP&INN: 1.67e+08 pW, INP&!INN: 1.74e+08 pW |

## Specification

| Row | Figure | Min | Max | Unit |
|---|---|---|---|---|
| m2c_duty | m2c.duty_pct | 45 | 55 | % |
| m2c_duty_mismatch | m2c.duty_pct | 40 | 60 | % |
| qcrit_m2c | qcrit.m2c_min_fc | 20 |  | fC |

Whether each row is met stands in the last sign-off run and in `signoff/pending`.
