"""Small layouts for rule 4: VBN on its Metal3 track, through an rppd, to a gate. Drawn in nm."""

from cases import hardening_layouts

NUMBERS = {"height_nm": 5880, "site_nm": 480, "vbn_centre_nm": 2940, "vbn_width_nm": 200, "vbn_end_gap_nm": 105}
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
POLYRES, BOUNDARY, METAL1_TEXT, METAL3_TEXT = (128, 0), (189, 4), (8, 25), (30, 25)


def filtered():
    """{layer: [boxes]} and {layer: [(text, x, y)]} of a clean cell."""
    shapes = {
        BOUNDARY: [(0, 0, 4800, 5880)],
        METAL1: [(0, -220, 4800, 220), (0, 5660, 4800, 6100),
                 (570, 3770, 1150, 4230),                        # VBN: via pad and the resistor's first head
                 (3390, 1370, 3650, 4230)],                      # filtered: second head down to the gate contact
        METAL3: [(105, 2840, 4695, 3040)],
        VIA2: [(905, 2845, 1095, 3035)],
        METAL2: [(850, 2795, 1150, 4150)],
        VIA1: [(905, 3905, 1095, 4095)],
        GATPOLY: [(500, 3750, 3700, 4250), (3450, 300, 3580, 1700), (3400, 1350, 3700, 1650)],
        POLYRES: [(900, 3750, 3300, 4250)],
        CONT: [(620, 3820, 780, 4180), (3440, 3820, 3600, 4180), (3470, 1420, 3630, 1580)],
        ACTIV: [(3000, 500, 4000, 1200)],
    }
    labels = {METAL1_TEXT: [("VSS", 2400, 0), ("VDD", 2400, 5880)], METAL3_TEXT: [("VBN", 2400, 2940)]}
    return shapes, labels


def track_on_the_rail(case):
    shapes, labels = case
    shapes[METAL3] = [(105, 5780, 4695, 5980)]
    labels[METAL3_TEXT] = [("VBN", 2400, 5880)]
    return shapes, labels


def track_shorted_to_vdd(case):
    shapes, labels = case
    shapes[METAL1].append((850, 3850, 1150, 5700))
    return shapes, labels


def gate_fed_around_the_filter(case):
    shapes, labels = case
    shapes[METAL1] += [(850, 1370, 1150, 3850), (850, 1370, 3650, 1630)]
    return shapes, labels


def no_filter(case):
    shapes, labels = case
    shapes[CONT].remove((620, 3820, 780, 4180))
    return shapes, labels


def write(case, path):
    shapes, labels = case
    return hardening_layouts.write(shapes, path, labels)
