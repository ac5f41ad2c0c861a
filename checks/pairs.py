"""Hardening rule 2: every drain stripe of a differential-pair device has a drain
stripe of its partner within the specification's distance, edge to edge.

The pairs are those that each cell's CDL names on a '*.PAIR A B' line. The
GDS is traced into nets, and pairs are found in it by their structure: fingers
that share a diffusion net other than a rail, split into two gate nets of equal
finger count, each gate net driving one drain net of its own. A cell whose GDS
holds another number of pairs than its CDL names fails, and so does one whose
extracted netlist, where one is given, holds another number.
"""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from checks import cdl, hardening, library

RAILS = {"VDD", "VSS"}


class PairError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    """One gate: its channel, gate net, the nets of its two diffusion pieces, and those pieces as polygons in um."""
    channel: str
    gate: str
    sides: tuple
    pieces: tuple = ()


def limit_um(path=library.ROOT / "signoff" / "eph.limits.toml"):
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "pair_spacing"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PairError(f"{path} holds no pair_spacing row with a max")
    return float(rows[0]["max"])


def find_pairs(fingers, rails=RAILS):
    """[(shared net, (gate a, drain a), (gate b, drain b))] found by structure."""
    by_net = defaultdict(list)
    for finger in fingers:
        for side in set(finger.sides):
            if side not in rails:
                by_net[side].append(finger)
    found = []
    for shared, group in sorted(by_net.items()):
        classes = defaultdict(list)
        for finger in group:
            classes[finger.channel, finger.gate].append(finger)
        candidates = []
        for (channel, gate), members in classes.items():
            others = {side for finger in members for side in finger.sides if side != shared}
            if len(others) == 1 and all(shared in finger.sides for finger in members):
                candidates.append((channel, gate, others.pop(), len(members)))
        matched = [(a, b) for i, a in enumerate(candidates) for b in candidates[i + 1:]
                   if a[0] == b[0] and a[3] == b[3] and a[2] != b[2] and a[2] not in rails and b[2] not in rails]
        if len(matched) > 1:
            raise PairError(f"the fingers on {shared} form {len(matched)} candidate pairs, so the pair cannot be told")
        if matched:
            (_, gate_a, drain_a, _), (_, gate_b, drain_b, _) = matched[0]
            found.append((shared, (gate_a, drain_a), (gate_b, drain_b)))
    return found


def _segment_distance(p, q, a, b):
    """Least distance between segments pq and ab, which are axis-parallel or not."""
    def point(x, y, s, t):
        dx, dy = t[0] - s[0], t[1] - s[1]
        length = dx * dx + dy * dy
        share = 0.0 if length == 0 else max(0.0, min(1.0, ((x - s[0]) * dx + (y - s[1]) * dy) / length))
        return math.hypot(x - s[0] - share * dx, y - s[1] - share * dy)
    return min(point(*p, a, b), point(*q, a, b), point(*a, p, q), point(*b, p, q))


def distance(first, second):
    """Edge-to-edge distance of two simple polygons given as point lists, zero where they touch or overlap."""
    def inside(x, y, polygon):
        crossings = 0
        for (x0, y0), (x1, y1) in zip(polygon, polygon[1:] + polygon[:1]):
            if (y0 > y) != (y1 > y) and x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
                crossings += 1
        return crossings % 2 == 1
    if any(inside(x, y, second) for x, y in first) or any(inside(x, y, first) for x, y in second):
        return 0.0
    edges = lambda polygon: list(zip(polygon, polygon[1:] + polygon[:1]))
    return min(_segment_distance(p, q, a, b) for p, q in edges(first) for a, b in edges(second))


def spacing(fingers, pair):
    """Largest distance from a drain stripe of either device to the nearest drain stripe of the other."""
    shared, (gate_a, drain_a), (gate_b, drain_b) = pair

    def stripes(gate, drain):
        found = []
        for finger in fingers:
            if finger.gate == gate and shared in finger.sides:
                for net, piece in zip(finger.sides, finger.pieces):
                    if net == drain and piece not in found:
                        found.append(piece)
        return found

    a, b = stripes(gate_a, drain_a), stripes(gate_b, drain_b)
    if not a or not b:
        raise PairError(f"the pair on {shared} has no drain stripe on {drain_a if not a else drain_b}")
    nearest = [min(distance(list(one), list(other)) for other in b) for one in a]
    nearest += [min(distance(list(one), list(other)) for other in a) for one in b]
    return max(nearest)


def named_pairs(path, cell):
    """The pairs that the cell's CDL names, as pairs of instance names, each checked against its devices."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path}: no such CDL file")
    pairs = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["*.PAIR"]:
            if len(words) != 3:
                raise PairError(f"{path}: '{line.strip()}' names no two devices")
            pairs.append(tuple(words[1:]))
    try:
        devices = {name: (model, nodes) for name, model, nodes, _ in cdl.devices(path, cell)}
    except cdl.CdlError as error:
        raise PairError(str(error)) from None
    for a, b in pairs:
        if a not in devices or b not in devices:
            raise PairError(f"{path}: the pair {a} {b} names a device that {cell} does not hold")
        (model_a, (drain_a, _, source_a, _)), (model_b, (drain_b, _, source_b, _)) = devices[a][:2], devices[b][:2]
        if model_a != model_b or source_a != source_b or drain_a == drain_b:
            raise PairError(f"{path}: {a} and {b} share no source or share their drain, so they are no pair")
    return pairs


def netlist_fingers(path, cell):
    """Fingers of a flat extracted netlist: one transistor line each."""
    text = Path(path).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", text)
    if not found:
        raise PairError(f"{path} has no .subckt {cell}")
    fingers = []
    for line in found[1].splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "XxMm" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers.append(Finger(words[5][-4], words[2], (words[1], words[3])))
    return fingers


def gds_fingers(path):
    """Fingers of a GDS, traced into nets by KLayout. The rails are the nets that VDD and VSS label."""
    import klayout.db as db

    try:
        layout, top = hardening.read_layout(path)
    except hardening.CheckError as error:
        raise PairError(str(error)) from None
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = lambda number, name: l2n.make_layer(layout.layer(*number), name)
    activ, poly, cont = layer(hardening.ACTIV, "activ"), layer(hardening.GATPOLY, "poly"), layer(hardening.CONT, "cont")
    metal1, via1, metal2 = layer(hardening.METAL1, "metal1"), layer(hardening.VIA1, "via1"), layer(hardening.METAL2, "metal2")
    via2, metal3 = layer(hardening.VIA2, "via2"), layer(hardening.METAL3, "metal3")
    labels = l2n.make_text_layer(layout.layer(*hardening.METAL1_TEXT), "labels")
    # Resistor bodies cut the poly, and gates cut the diffusion
    diffusion = activ - poly
    wiring = poly - layer(hardening.POLYRES, "polyres")
    l2n.register(diffusion, "diffusion")
    l2n.register(wiring, "wiring")
    for one in (diffusion, wiring, cont, metal1, via1, metal2, via2, metal3):
        l2n.connect(one)
    for a, b in ((diffusion, cont), (wiring, cont), (cont, metal1), (metal1, via1), (via1, metal2), (metal2, via2), (via2, metal3)):
        l2n.connect(a, b)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()

    def name(region, point):
        net = l2n.probe_net(region, point)
        if net is None:
            raise PairError(f"{path}: no net at {point}")
        return net.expanded_name()

    # Geometry from flat copies of the layers, nets from the trace
    dbu = layout.dbu
    flat = lambda number: db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()
    pieces = flat(hardening.ACTIV) - flat(hardening.GATPOLY)
    wells = flat(hardening.NWELL)
    fingers = []
    for gate in (flat(hardening.ACTIV) & flat(hardening.GATPOLY)).each():
        touching = [piece for piece in pieces.interacting(db.Region(gate)).each()]
        if len(touching) != 2:
            raise PairError(f"{path}: the gate at {gate.bbox()} touches {len(touching)} diffusion pieces, not two")
        inner = lambda polygon: polygon.bbox().center()
        sides = tuple(name(diffusion, db.DPoint(inner(piece).x * dbu, inner(piece).y * dbu)) for piece in touching)
        gate_net = name(wiring, db.DPoint(gate.bbox().center().x * dbu, gate.bbox().center().y * dbu))
        channel = "p" if not wells.interacting(db.Region(gate)).is_empty() else "n"
        outlines = tuple(tuple((p.x * dbu, p.y * dbu) for p in piece.each_point_hull()) for piece in touching)
        fingers.append(Finger(channel, gate_net, sides, outlines))
    return fingers


def check_cell(cell, netlist=None, limit=None):
    """(largest stripe distance in um or None, faults) of one cell."""
    limit = limit_um() if limit is None else limit
    gds, schematic = library.view(cell, "layout"), library.view(cell, "schematic")
    if not gds.is_file():
        raise PairError(f"{cell}: no GDS at {gds}")
    named = named_pairs(schematic, cell)
    fingers = gds_fingers(gds)
    found = find_pairs(fingers)
    faults = []
    if len(found) != len(named):
        faults.append(f"rule 2: the GDS holds {len(found)} pairs and the CDL names {len(named)}")
    if netlist is not None and len(find_pairs(netlist_fingers(netlist, cell))) != len(named):
        faults.append(f"rule 2: the extracted netlist holds another number of pairs than the {len(named)} that the CDL names")
    widest = max((spacing(fingers, pair) for pair in found), default=None)
    if widest is not None and widest > limit:
        faults.append(f"rule 2: a drain stripe lies {widest:.3f} um from its partner's nearest, more than {limit:g} um")
    return widest, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m checks.pairs")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlist", help="extracted netlists of the cells, as signoff gives a bench")
    args = parser.parse_args(argv)
    failed, widest = 0, []
    for cell in args.cells or library.cells():
        try:
            found, faults = check_cell(cell, args.netlist)
        except (PairError, ValueError) as error:
            found, faults = None, [str(error)]
        for fault in faults:
            print(f"FAIL {cell}: {fault}")
        if not faults:
            print(f"PASS {cell}: " + (f"rule 2 holds, {found:.3f} um at most" if found is not None else "no pair"))
        if found is not None:
            widest.append(found)
        failed += bool(faults)
    if failed or not widest:
        sys.exit(1 if failed else "no cell holds a pair, so there is no spacing to print")
    print(f"pair_spacing_um = {max(widest):.6g}")


if __name__ == "__main__":
    main()
