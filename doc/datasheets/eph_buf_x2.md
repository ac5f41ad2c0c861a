# eph_buf_x2

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_buf_x2 layout](eph_buf_x2.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 2.88 um | 5.88 um | 6 | 16.93 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| A | input | signal | 3.33 fF | 3.22 fF |
| X | output | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `X = A`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 0.74u | 0.13u | 1 |
| MP0 | sg13_lv_pmos | 1.12u | 0.13u | 1 |
| MN1 | sg13_lv_nmos | 1.48u | 0.13u | 2 |
| MP1 | sg13_lv_pmos | 2.24u | 0.13u | 2 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | A to X | cell_rise | 68.8 | 81.4 | 107.2 |
| tt | A to X | cell_fall | 74.6 | 86.5 | 108.5 |
| tt | A to X | rise_transition | 20.1 | 35.0 | 70.1 |
| tt | A to X | fall_transition | 20.4 | 31.6 | 57.0 |
| ss | A to X | cell_rise | 99.0 | 118.7 | 159.0 |
| ss | A to X | cell_fall | 107.1 | 126.4 | 162.4 |
| ss | A to X | rise_transition | 31.4 | 54.5 | 108.8 |
| ss | A to X | fall_transition | 32.4 | 50.9 | 93.3 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 0.000174 uW | !A: 0.0001945 uW, A: 0.0001535 uW |
| ss (ss, 1.08 V, 125 C) | 0.0009102 uW | !A: 0.001082 uW, A: 0.0007386 uW |

## Specification

No row of the specification names this cell.
