# eph_cmlbias

<!-- Written by char/datasheet.py from the LEF, the Liberty, the CDL and the specification. Rebuild with make datasheets. -->

![eph_cmlbias layout](eph_cmlbias.png)

Timing, capacitance and leakage come from the committed Liberty of each corner, which `make char` writes from ngspice runs on the netlist that `signoff extract` gives for the built layout.

## Size

| Width | Height | Sites | Area |
|---|---|---|---|
| 60.48 um | 5.88 um | 126 | 355.6 um2 |

## Pins

| Pin | Direction | Use | Capacitance at tt | Capacitance at ss |
|---|---|---|---|---|
| VBN | output | signal |  |  |
| VDD | inout | power |  |  |
| VSS | inout | ground |  |  |

Function: none, the cell has no logic.

## Devices

| Device | Model | W | L | Fingers |
|---|---|---|---|---|
| XRD1 | rppd | 0.5u | 2.6u | 1 |
| XRD2 | rppd | 0.5u | 2.6u | 1 |
| XRD3 | rppd | 0.5u | 2.6u | 1 |
| XRD4 | rppd | 0.5u | 2.6u | 1 |
| XRD5 | rppd | 0.5u | 2.6u | 1 |
| XRD6 | rppd | 0.5u | 2.6u | 1 |
| XRD7 | rppd | 0.5u | 2.6u | 1 |
| XRD8 | rppd | 0.5u | 2.6u | 1 |
| XRD9 | rppd | 0.5u | 2.6u | 1 |
| XRD10 | rppd | 0.5u | 2.6u | 1 |
| XRD11 | rppd | 0.5u | 2.6u | 1 |
| XRD12 | rppd | 0.5u | 2.6u | 1 |
| XRL | rppd | 0.5u | 2.6u | 1 |
| MD | sg13_lv_nmos | 18u | 0.13u | 12 |
| MC | sg13_lv_nmos | 30u | 0.13u | 20 |
| MT | sg13_lv_nmos | 24u | 0.13u | 16 |
| MB | sg13_lv_nmos | 8.1u | 0.5u | 6 |
| M1 | sg13_lv_nmos | 2.8u | 0.25u | 2 |
| M2 | sg13_lv_nmos | 2.8u | 0.25u | 2 |
| M3 | sg13_lv_pmos | 8.1u | 0.5u | 6 |
| M4 | sg13_lv_pmos | 8.1u | 0.5u | 6 |
| M5 | sg13_lv_nmos | 1.4u | 1u | 1 |
| XRB1 | rppd | 0.5u | 2.6u | 1 |
| XRB2 | rppd | 0.5u | 2.6u | 1 |
| XRB3 | rppd | 0.5u | 2.6u | 1 |
| XRB4 | rppd | 0.5u | 2.6u | 1 |
| XRB5 | rppd | 0.5u | 2.6u | 1 |
| XRB6 | rppd | 0.5u | 2.6u | 1 |
| XRB7 | rppd | 0.5u | 2.6u | 1 |
| XRB8 | rppd | 0.5u | 2.6u | 1 |
| M6 | sg13_lv_nmos | 1.4u | 1u | 1 |
| MCAP1 | sg13_lv_nmos | 4.5u | 2u | 3 |
| MCAP2 | sg13_lv_nmos | 3u | 2u | 2 |

## Leakage

Not characterised: the cell has no logic, and the benches of its specification rows judge it.

## Specification

| Row | Figure | Min | Max | Unit |
|---|---|---|---|---|
| tail_current | bias.tail_ua | 120 | 300 | uA |
| bias_fanout | bias.fanout_shift_pct |  | 10 | % |
| bias_start | bias.start_ns |  | 100 | ns |
| bias_stability | bias.phase_margin_deg | 60 |  | deg |
| qcrit_bias | qcrit.bias_min_fc | 20 |  | fC |
| qcrit_bias_held_state | qcrit.bias_held_min_fc | 20 |  | fC |

Whether each row is met stands in the last sign-off run and in `signoff/pending`.
