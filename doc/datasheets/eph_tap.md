# eph_tap

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_tap layout](eph_tap.png)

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

| Corner | Mean | States |
|---|---|---|
| tt (tt, 1.2 V, 25 C) | none | no devices |
| ss (ss, 1.08 V, 125 C) | none | no devices |

## Specification

No row of the specification names this cell.
