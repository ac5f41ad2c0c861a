# eph_inv_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_inv_x1 layout](eph_inv_x1.png)

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 1.92 um | 5.88 um | 4 | 11.29 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| A | input | signal | 3.99 fF | 3.87 fF |
| Y | output | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `Y = !A`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 0.74u | 0.13u | 1 |
| MP0 | sg13_lv_pmos | 1.12u | 0.13u | 1 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | A to Y | cell_rise | 43.7 | 66.3 | 116.4 |
| tt | A to Y | cell_fall | 40.7 | 58.9 | 98.7 |
| tt | A to Y | rise_transition | 28.3 | 57.1 | 129.1 |
| tt | A to Y | fall_transition | 22.3 | 42.7 | 95.9 |
| ss | A to Y | cell_rise | 57.7 | 93.3 | 171.6 |
| ss | A to Y | cell_fall | 53.7 | 84.0 | 150.5 |
| ss | A to Y | rise_transition | 39.5 | 88.7 | 199.8 |
| ss | A to Y | fall_transition | 31.7 | 70.7 | 159.3 |

## Leakage

| Corner | Mean | States |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 58 pW | !A: 37.5 pW, A: 78.5 pW |
| ss (ss, 1.08 V, 125 C) | 303 pW | !A: 132 pW, A: 475 pW |

## Specification

No row of the specification names this cell.
