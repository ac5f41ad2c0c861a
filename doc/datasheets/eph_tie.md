# eph_tie

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_tie layout](eph_tie.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 2.88 um | 5.88 um | 6 | 16.93 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| HI | output | signal |  |  |
| LO | output | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: `HI = 1`, `LO = 0`.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| MN0 | sg13_lv_nmos | 0.30u | 0.13u | 1 |
| MP0 | sg13_lv_pmos | 0.66u | 0.13u | 1 |
| MN1 | sg13_lv_nmos | 0.80u | 0.13u | 1 |
| MP1 | sg13_lv_pmos | 1.12u | 0.13u | 1 |

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 5.277e-05 uW | one state, no inputs |
| ss (ss, 1.08 V, 125 C) | 1.252e-05 uW | one state, no inputs |

## Specification

No row of the specification names this cell.
