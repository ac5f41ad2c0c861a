# eph_inv_x1

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_inv_x1 layout](eph_inv_x1.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 1.92 um | 5.88 um | 4 | 11.29 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| A | input | signal | 4.04 fF | 3.92 fF |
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
| tt | A to Y | cell_rise | 43.8 | 66.5 | 116.6 |
| tt | A to Y | cell_fall | 40.8 | 59.0 | 98.8 |
| tt | A to Y | rise_transition | 28.4 | 57.3 | 129.2 |
| tt | A to Y | fall_transition | 22.3 | 42.8 | 96.0 |
| ss | A to Y | cell_rise | 58.0 | 93.5 | 171.9 |
| ss | A to Y | cell_fall | 54.0 | 84.2 | 150.7 |
| ss | A to Y | rise_transition | 39.6 | 88.9 | 200.1 |
| ss | A to Y | fall_transition | 31.9 | 70.8 | 159.4 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 5.8e-05 uW | !A: 3.748e-05 uW, A: 7.851e-05 uW |
| ss (ss, 1.08 V, 125 C) | 0.0003035 uW | !A: 0.0001319 uW, A: 0.000475 uW |

## Specification

No row of the specification names this cell.
