# eph_m2c_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_m2c_x1 layout](eph_m2c_x1.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 37.92 um | 5.88 um | 79 | 223 um2 |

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
| MN1 | sg13_lv_nmos | 0.5u | 0.13u | 1 |
| MP1 | sg13_lv_pmos | 1.2u | 0.13u | 1 |
| MN2 | sg13_lv_nmos | 0.74u | 0.13u | 1 |
| MP2 | sg13_lv_pmos | 1.12u | 0.13u | 1 |
| MN3 | sg13_lv_nmos | 0.5u | 0.13u | 1 |
| MP3 | sg13_lv_pmos | 1.2u | 0.13u | 1 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | INP to Z | cell_rise | 172.9 | 197.2 | 247.7 |
| tt | INP to Z | cell_fall | 193.2 | 216.0 | 257.8 |
| tt | INP to Z | rise_transition | 35.6 | 63.8 | 133.5 |
| tt | INP to Z | fall_transition | 36.5 | 56.3 | 105.1 |
| tt | INN to Z | cell_rise | 172.9 | 197.2 | 247.7 |
| tt | INN to Z | cell_fall | 193.2 | 216.0 | 257.8 |
| tt | INN to Z | rise_transition | 35.6 | 63.8 | 133.5 |
| tt | INN to Z | fall_transition | 36.5 | 56.3 | 105.1 |
| ss | INP to Z | cell_rise | 270.0 | 308.1 | 387.2 |
| ss | INP to Z | cell_fall | 252.3 | 287.5 | 355.8 |
| ss | INP to Z | rise_transition | 55.7 | 99.5 | 207.3 |
| ss | INP to Z | fall_transition | 52.9 | 87.0 | 170.7 |
| ss | INN to Z | cell_rise | 270.0 | 308.1 | 387.2 |
| ss | INN to Z | cell_fall | 252.3 | 287.5 | 355.8 |
| ss | INN to Z | rise_transition | 55.7 | 99.5 | 207.3 |
| ss | INN to Z | fall_transition | 52.9 | 87.0 | 170.7 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 245.2 uW | !INP&INN: 245.2 uW, INP&!INN: 245.2 uW |
| ss (ss, 1.08 V, 125 C) | 170.4 uW | !INP&INN: 170.4 uW, INP&!INN: 170.4 uW |

## Specification

The figures were measured by `signoff run signoff/eph.toml` (signoff 1.6c, verdict OPEN) on the extracted cell, whose GDS hashed to 16ccbd93d031 in that run. A row that the run did not measure stays open in `signoff/pending`.

| Row | Limit | Least | Greatest | Status |
|---|---|---|---|---|
| m2c_duty | at least 45, at most 55 % | 48.41 at ss | 52.38 at tt | met |
| m2c_duty_mismatch | at least 40, at most 60 % | 49.66 at tt sample 11 | 54.99 at tt sample 13 | met |
| m2c_input_balance | at most 1.2 ratio | 1.001 at tt | 1.004 at ss | met |
| qcrit_m2c | at least 20 fC | | | not measured |
