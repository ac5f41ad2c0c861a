"""Hardening rules 1, 3 and 4, read back from each cell's GDS.

Rule 1 asks that every NMOS group lie in a hole of a closed ptap1 ring and every
PMOS group in a hole of a closed ntap1 ring. Rule 3 asks that every gate be a
straight GatPoly rectangle over Activ. The gates found are also counted against
the fingers that the cell's CDL names, so a layout whose devices are not
recognised fails instead of passing with nothing to judge. Rule 4, for every
cell that takes VBN as an input, traces VBN from its Metal3 track through the
wiring and asks that it reach a filter resistor and no gate, rail or diffusion.
"""

import json
import sys

import klayout.db as db

from checks import cdl, library

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
METAL1_TEXT, METAL3_TEXT, POLYRES, BOUNDARY = (8, 25), (30, 25), (128, 0), (189, 4)
VIA2_PAD_NM = 50  # Metal3 end cap of a Via2 pad (M3.c1), by which it may stand out of the track
LAYERS = (ACTIV, GATPOLY, PSD, NWELL, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, POLYRES, BOUNDARY)
TEMPLATE = library.ROOT / "build" / "template.json"


class CheckError(Exception):
    pass


def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path}: KLayout cannot read it: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise CheckError(f"{path}: no single top cell")
    return layout, top


def _regions(path):
    layout, top = read_layout(path)
    found = {}
    for layer in LAYERS:
        index = layout.find_layer(*layer)
        found[layer] = (db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()).merged()
    return found, layout.dbu


def _labels(path, layer, text):
    """Points of the labels with this text on this layer."""
    layout, top = read_layout(path)
    index = layout.find_layer(*layer)
    found = []
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == text:
                found.append(shape.text_pos)
    return found


def _at(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check(gds, nmos_fingers, pmos_fingers):
    """The violations of rules 1 and 3 in one GDS, as lines of text."""
    regions, dbu = _regions(gds)
    activ, poly, psd, nwell = (regions[layer] for layer in (ACTIV, GATPOLY, PSD, NWELL))

    # Devices and ties
    gates = activ & poly
    device = activ.interacting(gates)
    ties = activ - device
    ptap = (ties & psd) - nwell
    ntap = (ties & nwell) - psd
    nmos_gates, pmos_gates = gates - nwell, gates & nwell
    nmos, pmos = device.interacting(nmos_gates), device.interacting(pmos_gates)

    faults = []
    if nmos_gates.count() != nmos_fingers or pmos_gates.count() != pmos_fingers:
        faults.append(f"the GDS has {nmos_gates.count()} NMOS and {pmos_gates.count()} PMOS gates, "
                      f"the CDL {nmos_fingers} and {pmos_fingers}")

    # Rule 1
    for groups, ring, kind, tie in ((nmos, ptap, "NMOS", "ptap1"), (pmos, ntap, "PMOS", "ntap1")):
        for group in groups.not_inside(ring.holes()).each():
            faults.append(f"rule 1: {kind} group at {_at(group, dbu)} lies in no hole of a closed {tie} ring")

    # Rule 3
    for gate in gates.each():
        if not gate.is_box():
            faults.append(f"rule 3: gate at {_at(gate, dbu)} is not a straight GatPoly rectangle over Activ")
    return faults


def template(path=TEMPLATE):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"the generator's template numbers cannot be read: {error}") from None


def _grow(region, layers, regions):
    """One step of the trace: every shape of each layer that touches the region."""
    return [regions[layer].interacting(region) for layer in layers]


def bias_route(gds, numbers):
    """The violations of rule 4 in one GDS, as lines of text."""
    regions, dbu = _regions(gds)
    labels = _labels(gds, METAL3_TEXT, "VBN")
    if len(labels) != 1:
        return [f"rule 4: {len(labels)} VBN labels on Metal3, not one"]
    track = regions[METAL3].interacting(db.Region(db.Box(labels[0], labels[0]).enlarged(1, 1)))
    boundary = regions[BOUNDARY].bbox()
    nm = lambda value: round(value / (1000 * dbu))
    centre, half, gap = (nm(numbers[key]) for key in ("vbn_centre_nm", "vbn_width_nm", "vbn_end_gap_nm"))
    half //= 2
    wanted = db.Box(boundary.left + gap, boundary.bottom + centre - half, boundary.right - gap, boundary.bottom + centre + half)
    band = wanted.enlarged(0, nm(VIA2_PAD_NM))
    if track.count() != 1 or not (db.Region(wanted) - track).is_empty() or not (track - db.Region(band)).is_empty():
        return [f"rule 4: VBN is not on the template's Metal3 track from {_at(db.Polygon(wanted), dbu)}"]

    # Conductors: poly is cut by the resistor bodies, diffusion by the gates
    poly = regions[GATPOLY] - regions[POLYRES]
    diffusion = regions[ACTIV] - regions[GATPOLY]
    wires = {METAL3: regions[METAL3], VIA2: regions[VIA2], METAL2: regions[METAL2], VIA1: regions[VIA1],
             METAL1: regions[METAL1], CONT: regions[CONT], GATPOLY: poly, ACTIV: diffusion}
    order = [(METAL3, [VIA2]), (VIA2, [METAL2, METAL3]), (METAL2, [VIA1, VIA2]), (VIA1, [METAL1, METAL2]),
             (METAL1, [CONT, VIA1]), (CONT, [METAL1, GATPOLY, ACTIV]), (GATPOLY, [CONT]), (ACTIV, [CONT])]
    reached = {layer: db.Region() for layer in wires}
    reached[METAL3] = track
    while True:
        before = sum(region.count() for region in reached.values())
        for layer, touched in order:
            for other, found in zip(touched, _grow(reached[layer], touched, wires)):
                reached[other] = (reached[other] + found).merged()
        if sum(region.count() for region in reached.values()) == before:
            break

    faults = []
    for rail in ("VDD", "VSS"):
        points = _labels(gds, METAL1_TEXT, rail)
        if any(not reached[METAL1].interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty() for point in points):
            faults.append(f"rule 4: VBN is joined to the {rail} rail")
    for gate in (reached[GATPOLY] & regions[ACTIV]).each():
        faults.append(f"rule 4: VBN reaches a gate at {_at(gate, dbu)} without passing a filter resistor")
    for piece in reached[ACTIV].each():
        faults.append(f"rule 4: VBN reaches diffusion at {_at(piece, dbu)}")
    if reached[GATPOLY].interacting(regions[POLYRES]).is_empty():
        faults.append("rule 4: VBN reaches no filter resistor")
    return faults


def takes_bias(cell):
    """Whether the cell's LEF has a VBN pin of direction INPUT."""
    words = library.view(cell, "lef", index=0).read_text().split()
    for at, word in enumerate(words[:-3]):
        if word == "PIN" and words[at + 1] == "VBN":
            return words[at + 2: at + 5] == ["DIRECTION", "INPUT", ";"]
    return False


def check_cell(cell):
    gds, schematic = library.view(cell, "layout"), library.view(cell, "schematic")
    if not gds.is_file():
        raise CheckError(f"{cell}: no GDS at {gds}")
    try:
        nmos = cdl.fingers(schematic, cell, "sg13_lv_nmos")
        pmos = cdl.fingers(schematic, cell, "sg13_lv_pmos")
    except cdl.CdlError as error:
        raise CheckError(f"{cell}: {error}") from None
    faults = check(gds, nmos, pmos)
    if takes_bias(cell):
        faults += bias_route(gds, template())
    return faults


def main(names):
    failed = 0
    for cell in names or library.cells():
        try:
            faults = check_cell(cell)
        except CheckError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"FAIL {cell}: {fault}")
        if not faults:
            print(f"PASS {cell}: rules 1 and 3" + (" and 4" if takes_bias(cell) else "") + " hold")
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
