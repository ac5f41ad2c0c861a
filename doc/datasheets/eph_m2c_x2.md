# eph_m2c_x2

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_m2c_x2 layout](eph_m2c_x2.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 39.36 um | 5.88 um | 82 | 231.4 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| INP | input | signal | 18.2 fF | 17.3 fF |
| INN | input | signal | 18.1 fF | 17.2 fF |
| Z | output | signal |  |  |
| VBN | input | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `Z = INP`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| M1 | sg13_lv_nmos | 3u | 0.13u | 2 |
| M2 | sg13_lv_nmos | 3u | 0.13u | 2 |
| M3 | sg13_lv_pmos | 2.7u | 0.13u | 2 |
| M4 | sg13_lv_pmos | 2.7u | 0.13u | 2 |
| M5 | sg13_lv_nmos | 3u | 0.13u | 2 |
| M6 | sg13_lv_nmos | 3u | 0.13u | 2 |
| M7 | sg13_lv_pmos | 2.7u | 0.13u | 2 |
| M8 | sg13_lv_pmos | 2.7u | 0.13u | 2 |
| MT1 | sg13_lv_nmos | 12u | 0.13u | 8 |
| MT2 | sg13_lv_nmos | 12u | 0.13u | 8 |
| MS | sg13_lv_nmos | 8.1u | 0.5u | 6 |
| XRF1 | rppd | 0.5u | 2.6u | 1 |
| XRF2 | rppd | 0.5u | 2.6u | 1 |
| XRF3 | rppd | 0.5u | 2.6u | 1 |
| XRF4 | rppd | 0.5u | 2.6u | 1 |
| MCF | sg13_lv_nmos | 6u | 1u | 4 |
| MN1 | sg13_lv_nmos | 1u | 0.13u | 2 |
| MP1 | sg13_lv_pmos | 2.4u | 0.13u | 2 |
| MN2 | sg13_lv_nmos | 2.96u | 0.13u | 4 |
| MP2 | sg13_lv_pmos | 4.48u | 0.13u | 4 |
| MN3 | sg13_lv_nmos | 0.5u | 0.13u | 1 |
| MP3 | sg13_lv_pmos | 1.2u | 0.13u | 1 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | INP to Z | cell_rise | 184.6 | 194.5 | 210.8 |
| tt | INP to Z | cell_fall | 206.0 | 216.3 | 232.9 |
| tt | INP to Z | rise_transition | 29.4 | 35.8 | 49.7 |
| tt | INP to Z | fall_transition | 33.5 | 39.3 | 50.4 |
| tt | INN to Z | cell_rise | 184.6 | 194.5 | 210.8 |
| tt | INN to Z | cell_fall | 206.0 | 216.3 | 232.9 |
| tt | INN to Z | rise_transition | 29.4 | 35.8 | 49.7 |
| tt | INN to Z | fall_transition | 33.5 | 39.3 | 50.4 |
| ss | INP to Z | cell_rise | 286.9 | 302.4 | 327.8 |
| ss | INP to Z | cell_fall | 261.6 | 276.5 | 300.9 |
| ss | INP to Z | rise_transition | 46.0 | 55.7 | 77.4 |
| ss | INP to Z | fall_transition | 45.7 | 54.6 | 72.8 |
| ss | INN to Z | cell_rise | 286.9 | 302.4 | 327.8 |
| ss | INN to Z | cell_fall | 261.6 | 276.5 | 300.9 |
| ss | INN to Z | rise_transition | 46.0 | 55.7 | 77.4 |
| ss | INN to Z | fall_transition | 45.7 | 54.6 | 72.8 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 245.4 uW | !INP&INN: 245.6 uW, INP&!INN: 245.2 uW |
| ss (ss, 1.08 V, 125 C) | 170.4 uW | !INP&INN: 170.4 uW, INP&!INN: 170.4 uW |

## Specification

The figures were measured by `signoff run signoff/eph.toml` (signoff 1.6c, verdict OPEN) on the extracted cell, whose GDS hashed to 0615904244e8 in that run. A row that the run did not measure stays open in `signoff/pending`.

| Row | Limit | Least | Greatest | Status |
|---|---|---|---|---|
| m2c_duty | at least 45, at most 55 % | 47.69 at ss | 52.52 at tt | met |
| m2c_duty_mismatch | at least 40, at most 60 % | 49.82 at tt sample 11 | 55.87 at tt sample 15 | met |
| m2c_input_balance | at most 1.2 ratio | 1.003 at tt | 1.008 at ss | met |
