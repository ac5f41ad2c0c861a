"""Small layouts for the hardening checker's tests: one NMOS in a ptap1 ring and
one PMOS in an ntap1 ring, drawn in nm, and the faults planted in them."""

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL, METAL1 = (1, 0), (5, 0), (14, 0), (31, 0), (8, 0)
GRID = 5


def _ring(outer, side):
    """Four sides of width side around the box outer."""
    left, bottom, right, top = outer
    return [(left, bottom, right, bottom + side), (left, top - side, right, top),
            (left, bottom, left + side, top), (right - side, bottom, right, top)]


def pair():
    """{layer: [boxes]} of a clean pair of devices."""
    shapes = {ACTIV: [], GATPOLY: [], PSD: [], NWELL: []}
    # NMOS in its ptap1 ring
    shapes[ACTIV] += _ring((0, 0, 2000, 2000), 300)
    shapes[PSD] += [(-30, -30, 2030, 330), (-30, 1670, 2030, 2030), (-30, -30, 330, 2030), (1670, -30, 2030, 2030)]
    shapes[ACTIV].append((700, 700, 1300, 1300))
    shapes[GATPOLY].append((935, 500, 1065, 1500))
    # PMOS in its ntap1 ring
    shapes[NWELL].append((-300, 2700, 2300, 5300))
    shapes[ACTIV] += _ring((0, 3000, 2000, 5000), 300)
    shapes[ACTIV].append((700, 3700, 1300, 4300))
    shapes[PSD].append((450, 3450, 1550, 4550))
    shapes[GATPOLY].append((935, 3500, 1065, 4500))
    return shapes


def filler():
    """{layer: [boxes]} of a cell without devices: rails, NWell and pSD bands, no ring."""
    return {METAL1: [(0, -220, 480, 220), (0, 5660, 480, 6100)], NWELL: [(-240, 2940, 720, 6270)],
            PSD: [(0, -180, 480, 180), (0, 2400, 480, 2730)]}


def ring_gap(shapes, layer_box=(0, 1000, 300, 1000 + GRID)):
    """Cut one side of the ptap1 ring by one grid step."""
    cut = db.Region(db.Box(*layer_box))
    shapes[ACTIV] = [box for box in _boxes(db.Region([db.Box(*b) for b in shapes[ACTIV]]) - cut)]
    return shapes


PTAP_BOTTOM, NTAP_BOTTOM = 0, 3000


def left_side_at_corner(shapes, bottom, overlap):
    """Move the left side of the ring at y = bottom out of the ring, so that it
    meets the bottom side's inner corner with this overlap in x and in y. An
    overlap of 0 leaves one common point and -1 a diagonal gap of 1 nm."""
    return _move_left_side(shapes, bottom, (-300 + overlap, bottom + 300 - overlap, overlap, bottom + 2000))


def left_side_abutting(shapes, bottom, length):
    """Move the left side out of the ring so that it shares with the bottom side
    only an edge of this length."""
    return _move_left_side(shapes, bottom, (-300 + length, bottom + 300, length, bottom + 2000))


def _move_left_side(shapes, bottom, side):
    shapes[ACTIV] = [box for box in shapes[ACTIV] if box != (0, bottom, 300, bottom + 2000)] + [side]
    if bottom == PTAP_BOTTOM:
        shapes[PSD].append((-330, 270, 30, 2030))
    return shapes


def gate_jog(shapes):
    """Give the NMOS gate a jog of 50 nm over Activ."""
    shapes[GATPOLY].append((1065, 900, 1115, 1500))
    return shapes


def device_outside(shapes):
    """One more NMOS outside every ring."""
    shapes[ACTIV].append((3000, 700, 3600, 1300))
    shapes[GATPOLY].append((3235, 500, 3365, 1500))
    return shapes


def _boxes(region):
    found = []
    for polygon in region.decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        found.append((box.left, box.bottom, box.right, box.top))
    return found


def write(shapes, path, labels=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for box in boxes:
            top.shapes(index).insert(db.Box(*box))
    for (number, datatype), texts in (labels or {}).items():
        index = layout.layer(number, datatype)
        for text, x, y in texts:
            top.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))
    return path
