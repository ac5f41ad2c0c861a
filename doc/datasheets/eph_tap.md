# eph_tap

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_tap layout](eph_tap.png)

Timing, capacitance and leakage come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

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

None: the cell holds the rings and rail contacts only.

## Leakage

None: the cell has no devices.

## Specification

No row of the specification names this cell.
