# eph_c2m_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_c2m_x1 layout](eph_c2m_x1.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 37.92 um | 5.88 um | 79 | 223 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| A | input | signal | 6.59 fF | 6.35 fF |
| OUTP | output | signal |  |  |
| OUTN | output | signal |  |  |
| VBN | input | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `OUTP = A`, `OUTN = !A`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 1.5u | 0.13u | 1 |
| MP0 | sg13_lv_pmos | 2.2u | 0.13u | 2 |
| MN1 | sg13_lv_nmos | 3u | 0.13u | 2 |
| MP1 | sg13_lv_pmos | 1.45u | 0.13u | 1 |
| MNT | sg13_lv_nmos | 1.5u | 0.13u | 1 |
| MPT | sg13_lv_pmos | 1.12u | 0.13u | 1 |
| MN2 | sg13_lv_nmos | 1.4u | 0.13u | 1 |
| MP2 | sg13_lv_pmos | 2.9u | 0.13u | 2 |
| MN3 | sg13_lv_nmos | 1.4u | 0.13u | 1 |
| MP3 | sg13_lv_pmos | 2.9u | 0.13u | 2 |
| MA | sg13_lv_nmos | 3u | 0.13u | 2 |
| MB | sg13_lv_nmos | 3u | 0.13u | 2 |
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
| tt | A to OUTP | cell_rise | 124.5 | 136.8 | 155.4 |
| tt | A to OUTP | cell_fall | 123.4 | 131.2 | 146.4 |
| tt | A to OUTP | rise_transition | 38.6 | 48.3 | 78.4 |
| tt | A to OUTP | fall_transition | 16.5 | 26.0 | 57.8 |
| tt | A to OUTN | cell_rise | 118.8 | 127.7 | 150.1 |
| tt | A to OUTN | cell_fall | 125.0 | 132.9 | 148.4 |
| tt | A to OUTN | rise_transition | 52.5 | 57.7 | 83.6 |
| tt | A to OUTN | fall_transition | 20.7 | 28.8 | 61.2 |
| ss | A to OUTP | cell_rise | 179.7 | 190.5 | 215.8 |
| ss | A to OUTP | cell_fall | 177.1 | 186.9 | 205.3 |
| ss | A to OUTP | rise_transition | 50.5 | 60.2 | 90.7 |
| ss | A to OUTP | fall_transition | 25.0 | 35.6 | 65.4 |
| ss | A to OUTN | cell_rise | 173.9 | 182.4 | 204.8 |
| ss | A to OUTN | cell_fall | 181.2 | 191.0 | 209.4 |
| ss | A to OUTN | rise_transition | 57.0 | 71.2 | 97.6 |
| ss | A to OUTN | fall_transition | 32.7 | 40.5 | 68.9 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 245.4 uW | !A: 245.4 uW, A: 245.4 uW |
| ss (ss, 1.08 V, 125 C) | 171.4 uW | !A: 171.4 uW, A: 171.4 uW |

## Specification

The figures were measured by `signoff run signoff/eph.toml` (signoff 1.6c, verdict OPEN) on the extracted cell, whose GDS hashed to 294b27925306 in that run. A row that the run did not measure stays open in `signoff/pending`. The c2m rows drive A with an ideal 0.05 ns ramp (20 to 80 %). Driven by a CMOS cell such as eph_buf_x2, A gives a larger c2m_dcd.

| Row | Limit | Least | Greatest | Status |
|---|---|---|---|---|
| c2m_swing | at least 200, at most 450 mV | 255.4 at ss temp=125 vdd=1.08 | 343 at tt temp=125 vdd=1.32 | met |
| c2m_skew | at most 30 ps | 4.514 at ss | 6.043 at tt | met |
| c2m_dcd | at most 20 ps | 3.957 at tt | 5.719 at ss | met |

The least tail-node voltage during a transition of A (tail_min_v, printed by the c2m bench of the same run): tt 0.365 V, ss 0.276 V, and 0.225 V at the lowest, at ss temp=-55 vdd=1.08.
