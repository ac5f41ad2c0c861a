# eph_tap

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL, the specification and the last signoff run. Rebuild with make datasheets. -->

![eph_tap layout](eph_tap.png)

Timing, capacitance and static power come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 0.96 um | 5.88 um | 2 | 5.645 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: none, the cell has no logic.

## Devices

None. The layout draws Activ, Cont, Metal1, pSD and NWell only.

## Static power

The static power is all that the supply delivers with the inputs still, tail and bias currents included. Liberty carries it as cell_leakage_power, so that a power report of a block counts it.

| Corner | Static power | By input state |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | 0 uW | one state, no inputs |
| ss (ss, 1.08 V, 125 C) | 0 uW | one state, no inputs |

## Specification

No row of the specification names this cell.
