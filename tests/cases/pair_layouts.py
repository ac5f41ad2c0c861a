"""Copies of a built GDS with one drain stripe of a pair device moved, for the rule-2 tests.

A drain stripe is the diffusion piece between two gates of one device, Activ
less GatPoly, as the check reads it. Our layout generator draws the pair as one
Activ rectangle, so a move cuts the piece out of it and pastes it elsewhere.
The readings differ in which shapes go along with it. A
stripe moved on its own leaves its gates, so the one reading that keeps the
device whole moves the stripe with its gates and everything beyond them, and
stretches whatever crosses the cut.
"""

import klayout.db as db

ACTIV, GATPOLY, CONT, METAL1, VIA1 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0)

# Shapes moved with the stripe
READINGS = {
    "activ": (ACTIV,),
    "activ_contacts_metal1": (ACTIV, CONT, METAL1),
    "activ_contacts_metal1_via1": (ACTIV, CONT, METAL1, VIA1),
    "contacts_metal1": (CONT, METAL1),
}

# Points inside the drain stripes of the built pairs, in um, with the '*.PAIR' line and the drain of each device
STRIPES = {
    "eph_cmlbias": {"M1": ((7.54, 1.28), "M1 M2", "o1"), "M2": ((6.28, 1.28), "M1 M2", "VBN")},
    "eph_c2m_x1": {"MA": ((11.24, 1.23), "MA MB", "OUTN"), "MB": ((12.26, 1.23), "MA MB", "OUTP")},
    "eph_m2c_x1": {"M1": ((4.96, 1.23), "M1 M2", "xy"), "M2": ((5.98, 1.23), "M1 M2", "y"),
                   "M5": ((9.56, 1.23), "M5 M6", "xw"), "M6": ((10.58, 1.23), "M5 M6", "w")},
    # The same front end three sites to the right
    "eph_m2c_x2": {"M1": ((6.40, 1.23), "M1 M2", "xy"), "M2": ((7.42, 1.23), "M1 M2", "y"),
                   "M5": ((11.00, 1.23), "M5 M6", "xw"), "M6": ((12.02, 1.23), "M5 M6", "w")},
}
# A cut through the pair's middle source, clear of its contacts, Metal1 and gates: M1 lies right of it
CMLBIAS_MIDDLE_CUT_UM = 7.05
MOVES = {"+x": (1.5, 0.0), "-x": (-1.5, 0.0), "+y": (0.0, 1.5), "-y": (0.0, -1.5)}


def _region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def _replace(layout, top, layer, region):
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(region)


def _move_shapes(layout, top, layer, inside, shift):
    """Move every shape of a layer whose box lies in the box inside."""
    index = layout.layer(*layer)
    chosen = [shape for shape in top.shapes(index).each() if not shape.is_text() and shape.bbox().inside(inside)]
    for shape in chosen:
        shape.transform(shift)
    return chosen


def move_stripe(source, target, point_um, shift_um, reading):
    """Write to target a copy of the flat GDS source with the drain stripe at point_um moved by shift_um."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    dbu = layout.dbu
    point = db.Point(round(point_um[0] / dbu), round(point_um[1] / dbu))
    shift = db.Trans(db.Vector(round(shift_um[0] / dbu), round(shift_um[1] / dbu)))

    # The stripe: a piece of Activ less GatPoly with a gate on each side
    activ, poly = _region(layout, top, ACTIV), _region(layout, top, GATPOLY)
    pieces = [piece for piece in (activ - poly).each() if piece.inside(point)]
    if len(pieces) != 1:
        raise ValueError(f"{source}: no diffusion piece at {point_um} um")
    piece = db.Region(pieces[0])
    if (activ & poly).interacting(piece).count() != 2:
        raise ValueError(f"{source}: the piece at {point_um} um has no gate on each side")

    # Its contacts, Metal1 strip, via pads and vias lie over it, within 0.1 um in y
    over = pieces[0].bbox().enlarged(0, round(0.1 / dbu))
    layers = READINGS[reading]
    if CONT in layers:
        if not _move_shapes(layout, top, CONT, over, shift):
            raise ValueError(f"{source}: the piece at {point_um} um has no contacts")
    if METAL1 in layers:
        if not _move_shapes(layout, top, METAL1, over, shift):
            raise ValueError(f"{source}: the piece at {point_um} um has no Metal1 strip")
    if VIA1 in layers:
        _move_shapes(layout, top, VIA1, over, shift)
    if ACTIV in layers:
        # Gate areas stay: the piece leaves a hole beside each of its gates
        _replace(layout, top, ACTIV, (activ - piece) + piece.transformed(shift))
    layout.write(str(target))
    return target


def stretch(source, target, cut_um, by_um):
    """Write to target a copy of the flat GDS source with every point right of x = cut_um moved right by by_um.

    Shapes wholly right of the cut move and shapes across it stretch, so every wire stays connected."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    cut, by = round(cut_um / layout.dbu), round(by_um / layout.dbu)
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text():
                if shape.text.x > cut:
                    shape.transform(db.Trans(db.Vector(by, 0)))
                continue
            polygon = shape.polygon
            if polygon.bbox().right <= cut:
                continue
            points = [db.Point(point.x + by if point.x > cut else point.x, point.y) for point in polygon.each_point_hull()]
            if any(point.x == cut for point in polygon.each_point_hull()):
                raise ValueError(f"{source}: a shape has a corner on the cut at {cut_um} um")
            top.shapes(index).insert(db.Polygon(points))
            shape.delete()
    layout.write(str(target))
    return target
