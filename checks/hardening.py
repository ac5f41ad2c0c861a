"""Hardening rules 1, 3 and 4, read back from each cell's GDS.

Rule 1 asks that every NMOS group lie in a hole of a closed ptap1 ring and every
PMOS group in a hole of a closed ntap1 ring. A ring is closed only where its
sides overlap or share an edge, never where they meet at one corner point.
Rule 3 asks that every gate be a straight GatPoly rectangle over Activ. The
gates found are also counted against the fingers that the cell's CDL names, so
a layout whose devices are not recognised fails instead of passing with nothing
to judge. Rule 4, for every cell that takes VBN as an input, measures its Metal3
track against the row template's document and traces VBN from the labelled
shape through every metal and via of the kit. It asks that VBN reach a filter
resistor and no gate, rail or diffusion, and lists every fault that it finds.
"""

import re
import sys
from decimal import Decimal

import klayout.db as db

from checks import cdl, library

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
METAL1_TEXT, METAL3_TEXT, POLYRES, BOUNDARY = (8, 25), (30, 25), (128, 0), (189, 4)
VIA2_PAD_NM = 50  # Metal3 end cap of a Via2 pad (M3.c1), by which it may stand out of the track

# Metals and vias from Metal1 up, alternating, as the kit's layer map numbers them
STACK = (METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2)
STACK_NAMES = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
               "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LAYERS = (ACTIV, GATPOLY, PSD, NWELL, CONT, POLYRES, BOUNDARY) + STACK
TEMPLATE = library.ROOT / "doc" / "template.rst"
TRACK_SECTION = "Bias track"
TRACK_ROWS = {"Centre": "vbn_centre_nm", "Width": "vbn_width_nm", "End gap": "vbn_end_gap_nm"}


class CheckError(Exception):
    pass


def read_layout(path):
    return library.read_gds(path, CheckError)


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
    if all(region.is_empty() for region in regions.values()):
        return [f"{gds}: no shape on any layer that the check reads, so the layout cannot be judged"]
    if nmos_gates.count() != nmos_fingers or pmos_gates.count() != pmos_fingers:
        faults.append(f"the GDS has {nmos_gates.count()} NMOS and {pmos_gates.count()} PMOS gates, "
                      f"the CDL {nmos_fingers} and {pmos_fingers}")

    # Rule 1
    for groups, ring, kind, tie in ((nmos, ptap, "NMOS", "ptap1"), (pmos, ntap, "PMOS", "ntap1")):
        # KLayout's default merge joins shapes that touch at one corner point and
        # so closes a ring there. Minimum coherence keeps such sides apart.
        ring.min_coherence = True
        for group in groups.not_inside(ring.holes()).each():
            faults.append(f"rule 1: {kind} group at {_at(group, dbu)} lies in no hole of a closed {tie} ring")

    # Rule 3
    for gate in gates.each():
        if not gate.is_box():
            faults.append(f"rule 3: gate at {_at(gate, dbu)} is not a straight GatPoly rectangle over Activ")
    return faults


class TemplateError(CheckError):
    pass


def template(path=TEMPLATE):
    """The VBN track's centre, width and end gap in nm, from the row template's bias track table."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TemplateError(f"the row template's track numbers cannot be read: {error}") from None
    rows = _table(_section(lines, TRACK_SECTION, path), path)
    numbers = {}
    for item, key in TRACK_ROWS.items():
        if item not in rows:
            raise TemplateError(f"{path}, {TRACK_SECTION}: the table has no {item} row")
        numbers[key] = _nm(rows[item], item, path)
    if numbers["vbn_width_nm"] <= 0:
        raise TemplateError(f"{path}, {TRACK_SECTION}: the Width row gives no positive width")
    return numbers


def _section(lines, title, path):
    """The lines of one section, from below its underlined title to the next title."""
    starts = [at for at in range(len(lines)) if lines[at].strip() == title and _title(lines, at)]
    if len(starts) != 1:
        raise TemplateError(f"{path}: {len(starts)} sections titled {title}, not one")
    body = lines[starts[0] + 2:]
    end = next((at for at in range(len(body)) if _title(body, at)), len(body))
    return body[:end]


def _title(lines, at):
    """Whether the line at is a section title, a text line underlined by one repeated mark."""
    return at + 1 < len(lines) and bool(lines[at].strip()) and re.fullmatch(r"([-=~^])\1+", lines[at + 1].strip()) is not None


def _table(lines, path):
    """{item: value} of the first simple table in the lines, with continuation lines joined."""
    borders = [at for at, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line.strip())]
    if len(borders) < 3:
        raise TemplateError(f"{path}, {TRACK_SECTION}: no table of items and values")
    columns = [match.start() for match in re.finditer(r"=+", lines[borders[0]])]
    rows, item = {}, None
    for line in lines[borders[1] + 1:borders[2]]:
        if not line.strip():
            continue
        name, value = line[:columns[1]].strip(), line[columns[1]:].strip()
        if name:
            if name in rows:
                raise TemplateError(f"{path}, {TRACK_SECTION}: the table has two {name} rows")
            item, rows[name] = name, value
        elif item is None:
            raise TemplateError(f"{path}, {TRACK_SECTION}: the table starts with a line that has no item")
        else:
            rows[item] += " " + value
    return rows


def _nm(text, item, path):
    match = re.match(r"(?:y = )?(\d+(?:\.\d+)?) um(?:\s|,|$)", text)
    if match is None:
        raise TemplateError(f"{path}, {TRACK_SECTION}: the {item} row holds no length in um: {text!r}")
    nm = Decimal(match.group(1)) * 1000
    if nm != nm.to_integral_value():
        raise TemplateError(f"{path}, {TRACK_SECTION}: the {item} row gives {match.group(1)} um, not a whole number of nm")
    return int(nm)


def _spot(point):
    return db.Region(db.Box(point, point).enlarged(1, 1))


def _track(track, boundary, numbers, dbu):
    """The fault of a VBN track off the template's position, or none."""
    if boundary.is_empty():
        return ["rule 4: no cell boundary on 189/4, so the VBN track cannot be placed"]
    box = boundary.bbox()
    nm = lambda value: round(value / (1000 * dbu))
    centre, half, gap = nm(numbers["vbn_centre_nm"]), nm(numbers["vbn_width_nm"]) // 2, nm(numbers["vbn_end_gap_nm"])
    wanted = db.Box(box.left + gap, box.bottom + centre - half, box.right - gap, box.bottom + centre + half)
    band = wanted.enlarged(0, nm(VIA2_PAD_NM))
    if track.count() != 1 or not (db.Region(wanted) - track).is_empty() or not (track - db.Region(band)).is_empty():
        return [f"rule 4: VBN is not on the template's Metal3 track from {_at(db.Polygon(wanted), dbu)}"]
    return []


def _trace(start, regions):
    """Every shape of each conductor that is joined to the start on Metal3."""
    # Conductors: poly is cut by the resistor bodies, diffusion by the gates
    wires = {layer: regions[layer] for layer in STACK}
    wires.update({CONT: regions[CONT], GATPOLY: regions[GATPOLY] - regions[POLYRES], ACTIV: regions[ACTIV] - regions[GATPOLY]})
    links = {CONT: [METAL1, GATPOLY, ACTIV], GATPOLY: [CONT], ACTIV: [CONT], METAL1: [CONT]}
    for lower, upper in zip(STACK, STACK[1:]):
        links.setdefault(lower, []).append(upper)
        links.setdefault(upper, []).append(lower)

    reached = {layer: db.Region() for layer in wires}
    reached[METAL3] = wires[METAL3].interacting(start)
    while True:
        before = [region.count() for region in reached.values()]
        for layer, neighbours in links.items():
            seed = reached[layer].dup()
            for other in neighbours:
                seed += reached[other]
            reached[layer] = wires[layer].interacting(seed)
        if [region.count() for region in reached.values()] == before:
            return reached


def bias_route(gds, numbers):
    """The violations of rule 4 in one GDS, as lines of text."""
    regions, dbu = _regions(gds)
    labels = _labels(gds, METAL3_TEXT, "VBN")
    if not labels:
        return ["rule 4: 0 VBN labels on Metal3, not one"]
    faults = [] if len(labels) == 1 else [f"rule 4: {len(labels)} VBN labels on Metal3, not one"]

    # Track position, then the trace from every labelled shape regardless
    start = db.Region()
    for point in labels:
        shape = regions[METAL3].interacting(_spot(point))
        if shape.is_empty():
            faults.append(f"rule 4: the VBN label at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um lies on no Metal3 shape")
        start += shape
    faults += _track(start.merged(), regions[BOUNDARY], numbers, dbu)
    reached = _trace(start, regions)

    # Findings
    for rail in ("VDD", "VSS"):
        points = _labels(gds, METAL1_TEXT, rail)
        rails = [regions[METAL1].interacting(_spot(point)) for point in points]
        if not points or any(shape.is_empty() for shape in rails):
            faults.append(f"rule 4: the {rail} rail has no label on a Metal1 shape, so a join to it cannot be judged")
        if any(not reached[METAL1].interacting(shape).is_empty() for shape in rails):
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


def _has_devices(cell):
    return bool(cdl.devices(library.view(cell, "schematic"), cell))


def main(names):
    failed = 0
    for cell in names or library.cells():
        try:
            faults = check_cell(cell)
        except CheckError as error:
            faults = [str(error)]
        for fault in faults:
            print(f"FAIL {cell}: {fault}")
        if not faults and not _has_devices(cell):
            print(f"PASS {cell}: no device in the GDS and none in the CDL, so rules 1 and 3 have nothing to hold")
        elif not faults:
            print(f"PASS {cell}: rules 1 and 3" + (" and 4" if takes_bias(cell) else "") + " hold")
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
