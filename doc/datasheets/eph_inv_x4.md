# eph_inv_x4

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_inv_x4 layout](eph_inv_x4.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 3.36 um | 5.88 um | 7 | 19.76 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| A | input | signal | 12.9 fF | 12.4 fF |
| Y | output | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `Y = !A`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 2.96u | 0.13u | 4 |
| MP0 | sg13_lv_pmos | 4.48u | 0.13u | 4 |

## Timing

Delays and output transitions at 0.05 ns input slew, in ps.

| Corner | Arc | Table | 4 fF | 12 fF | 30 fF |
|---|---|---|---|---|---|
| tt | A to Y | cell_rise | 28.9 | 37.2 | 50.6 |
| tt | A to Y | cell_fall | 27.6 | 34.9 | 46.2 |
| tt | A to Y | rise_transition | 18.5 | 23.6 | 37.8 |
| tt | A to Y | fall_transition | 15.4 | 19.3 | 29.0 |
| ss | A to Y | cell_rise | 38.6 | 48.2 | 68.2 |
| ss | A to Y | cell_fall | 36.9 | 45.5 | 62.6 |
| ss | A to Y | rise_transition | 20.6 | 30.0 | 56.2 |
| ss | A to Y | fall_transition | 17.6 | 24.6 | 44.7 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 0.000232 uW | !A: 0.0001499 uW, A: 0.0003141 uW |
| ss (ss, 1.08 V, 125 C) | 0.001214 uW | !A: 0.0005271 uW, A: 0.0019 uW |

## Specification

No row of the specification names this cell.
