"""Hardening rule 2: every drain stripe of a differential-pair device has a drain
stripe of its partner within the specification's distance, edge to edge.

Each '*.PAIR A B' line of a cell's CDL is matched to two devices of the traced
GDS whose tail, gates and drains connect as the CDL's nets do, judged by label
where the GDS has one and otherwise by the fingers on each net. The stripes
measured are the diffusion pieces on each device's drain beside its own gates,
and a line without such a match, or a device without a drain stripe, fails by
name. The extracted netlist that signoff gives must hold each device's fingers
between the CDL's nets, and the GDS and the netlist must hold as many pairs,
found by their structure, as the CDL names.
"""

import argparse
import dataclasses
import math
import re
import sys
import tomllib
from collections import Counter, defaultdict
from pathlib import Path

from checks import cdl, hardening, library

RAILS = {"VDD", "VSS"}
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RESISTOR_MODELS = {"rppd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class PairError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Finger:
    """One gate: its channel, gate net, the nets of the diffusion pieces beside it, those pieces in um, and its size in um."""
    channel: str
    gate: str
    sides: tuple
    pieces: tuple = ()
    length: float = None
    width: float = None


@dataclasses.dataclass(frozen=True)
class Device:
    """One device of a '*.PAIR' line, as the CDL gives it."""
    name: str
    channel: str
    gate: str
    drain: str
    source: str
    fingers: int
    length: float
    width: float


@dataclasses.dataclass(frozen=True)
class PairLine:
    text: str
    a: Device
    b: Device


def limit_um(path=library.ROOT / "signoff" / "eph.limits.toml"):
    try:
        rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "pair_spacing"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PairError(f"{path}: cannot read the limits: {error}") from None
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise PairError(f"{path} holds no pair_spacing row with a max")
    return float(rows[0]["max"])


def _read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path}: no such {what}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PairError(f"{path}: cannot read the {what} as text: {error}") from None


def _um(value, where):
    """A SPICE length such as 1.5u, in um."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", value.strip().lower())
    if not found:
        raise PairError(f"{where}: '{value}' is no length")
    return round(float(found[1]) * SCALE[found[2]] * 1e6, 3)


# Pairs from structure

def find_pairs(fingers, rails=RAILS):
    """[(shared net, (gate a, drain a), (gate b, drain b))] found by structure."""
    # A net that carries a rail's label among others is a rail shorted to something, and still no tail
    rail = lambda net: bool(set(net.split(",")) & rails)
    by_net = defaultdict(list)
    for finger in fingers:
        for side in set(finger.sides):
            if not rail(side):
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
                   if a[0] == b[0] and a[3] == b[3] and a[2] != b[2] and not rail(a[2]) and not rail(b[2])]
        if len(matched) > 1:
            raise PairError(f"the fingers on {shared} form {len(matched)} candidate pairs, so the pair cannot be told")
        if matched:
            (_, gate_a, drain_a, _), (_, gate_b, drain_b, _) = matched[0]
            found.append((shared, (gate_a, drain_a), (gate_b, drain_b)))
    return found


# Distances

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


def stripes(fingers, gate, drain, shared):
    """Diffusion pieces on drain beside the gates on gate that also border shared."""
    found = []
    for finger in fingers:
        if finger.gate == gate and shared in finger.sides:
            for net, piece in zip(finger.sides, finger.pieces):
                if net == drain and piece not in found:
                    found.append(piece)
    return found


def stripe_spacing(first, second):
    """Largest distance from a stripe of either list to the nearest stripe of the other."""
    return max(_farthest(first, second), _farthest(second, first))


def _farthest(mine, partners):
    return max(min(distance(list(one), list(other)) for other in partners) for one in mine)


def spacing(fingers, pair):
    """Largest distance from a drain stripe of either device of a structural pair to the nearest drain stripe of the other."""
    shared, (gate_a, drain_a), (gate_b, drain_b) = pair
    a, b = stripes(fingers, gate_a, drain_a, shared), stripes(fingers, gate_b, drain_b, shared)
    if not a or not b:
        raise PairError(f"the pair on {shared} has no drain stripe on {drain_a if not a else drain_b}")
    return stripe_spacing(a, b)


# CDL

def cdl_fingers(devices):
    """Fingers of CDL devices, ng times m of each MOS, with their drain and source as sides."""
    fingers = []
    for name, model, nodes, parameters in devices:
        if model in RESISTOR_MODELS:
            continue
        if model not in MOS_MODELS:
            raise PairError(f"{name}: model {model} is neither a MOS device nor a resistor that the check knows")
        count, length, width = _mos_size(name, nodes, parameters)
        fingers += [Finger(MOS_MODELS[model], nodes[1], (nodes[0], nodes[2]), (), length, round(width / count, 3))] * count
    return fingers


def _mos_size(name, nodes, parameters):
    if len(nodes) != 4 or "w" not in parameters or "l" not in parameters:
        raise PairError(f"{name} is no MOS device with four nodes, w and l")
    try:
        count = int(parameters.get("ng", 1)) * int(parameters.get("m", 1))
    except ValueError:
        raise PairError(f"{name}: ng or m is no whole number") from None
    if count < 1:
        raise PairError(f"{name}: no finger")
    return count, _um(parameters["l"], name), _um(parameters["w"], name)


def pair_lines(path, cell):
    """([PairLine] of the cell's CDL, fingers of all its MOS devices). Each line must name two devices of one pair."""
    text = _read_text(path, "CDL file")
    try:
        devices = cdl.devices(path, cell)
    except cdl.CdlError as error:
        raise PairError(str(error)) from None
    by_name = {name: (model, nodes, parameters) for name, model, nodes, parameters in devices}
    lines = []
    for raw in text.splitlines():
        words = raw.split()
        if words[:1] != ["*.PAIR"]:
            continue
        line = " ".join(words)
        if len(words) != 3:
            raise PairError(f"{path}: '{line}' names no two devices")
        pair = []
        for name in words[1:]:
            if name not in by_name:
                raise PairError(f"{path}: '{line}' names {name}, which {cell} does not hold")
            model, nodes, parameters = by_name[name]
            if model not in MOS_MODELS:
                raise PairError(f"{path}: '{line}' names {name}, which is no MOS device")
            count, length, width = _mos_size(name, nodes, parameters)
            pair.append(Device(name, MOS_MODELS[model], nodes[1], nodes[0], nodes[2], count, length, round(width / count, 3)))
        a, b = pair
        reasons = [(a.channel != b.channel, "are of two types"), (a.source != b.source, "have no source in common"),
                   (a.source in RAILS, f"share the rail {a.source}, not a tail"), (a.gate == b.gate, f"share their gate {a.gate}"),
                   (a.drain == b.drain, f"share their drain {a.drain}"),
                   ((a.fingers, a.length, a.width) != (b.fingers, b.length, b.width), "differ in fingers or size")]
        unlike = [reason for failed, reason in reasons if failed]
        if unlike:
            raise PairError(f"{path}: '{line}': {a.name} and {b.name} {unlike[0]}, so they are no pair")
        lines.append(PairLine(line, a, b))
    return lines, cdl_fingers(devices)


# Extracted netlist

def netlist_fingers(path, cell):
    """Fingers of a flat extracted netlist: one per transistor line, times its m and ng. Every line must be understood."""
    text = _read_text(path, "netlist")
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends\b", text)
    if len(found) != 1:
        raise PairError(f"{path} holds {'no' if not found else len(found)} .subckt {cell} with its .ends")
    logical = []
    for raw in found[0].splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise PairError(f"{path}: a continuation line opens .subckt {cell}")
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    fingers = []
    for line in logical:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        parameters = {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}
        head = words[0][0].upper()
        if head in "XM" and len(positional) == 6 and positional[5] in MOS_MODELS:
            count, length, width = _mos_size(f"{path}: {words[0]}", positional[1:5], parameters)
            fingers += [Finger(MOS_MODELS[positional[5]], positional[2], (positional[1], positional[3]), (), length, width)] * count
        elif head == "X" and len(positional) == 5 and positional[4] in RESISTOR_MODELS:
            continue
        elif head in "RC" and len(positional) == 4:
            continue
        else:
            raise PairError(f"{path}: line not understood in .subckt {cell}: {line}")
    return fingers


def netlist_faults(line, fingers):
    """Faults of one '*.PAIR' line in the extracted netlist, whose nets carry the CDL's names."""
    faults = []
    for device in (line.a, line.b):
        own = [finger for finger in fingers if finger.channel == device.channel and finger.gate == device.gate
               and device.source in finger.sides]
        right = [finger for finger in own if sorted(finger.sides) == sorted((device.drain, device.source))]
        wrong = sorted({side for finger in own for side in finger.sides} - {device.drain, device.source})
        if len(right) != device.fingers or wrong:
            drives = f", and it drives {', '.join(wrong)} from the same gate and tail" if wrong else ""
            faults.append(f"'{line.text}': the extracted netlist holds {len(right)} {device.channel}-channel fingers with gate "
                          f"{device.gate} between {device.drain} and {device.source}, where {device.name} has {device.fingers}{drives}")
    return faults


# GDS

def gds_fingers(path):
    """Fingers of a GDS, traced into nets by KLayout. Nets take the names of their Metal1 and Metal3 labels."""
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
    labels1 = l2n.make_text_layer(layout.layer(*hardening.METAL1_TEXT), "labels1")
    labels3 = l2n.make_text_layer(layout.layer(*hardening.METAL3_TEXT), "labels3")
    # Resistor bodies cut the poly, and gates cut the diffusion
    diffusion = activ - poly
    wiring = poly - layer(hardening.POLYRES, "polyres")
    l2n.register(diffusion, "diffusion")
    l2n.register(wiring, "wiring")
    for one in (diffusion, wiring, cont, metal1, via1, metal2, via2, metal3):
        l2n.connect(one)
    for a, b in ((diffusion, cont), (wiring, cont), (cont, metal1), (metal1, via1), (via1, metal2), (metal2, via2), (via2, metal3)):
        l2n.connect(a, b)
    l2n.connect(metal1, labels1)
    l2n.connect(metal3, labels3)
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
    poly_shapes = flat(hardening.GATPOLY)
    wells = flat(hardening.NWELL)
    fingers = []
    for gate in (flat(hardening.ACTIV) & poly_shapes).each():
        # A gate without diffusion on a side is no whole transistor; it is kept, and the pair it belongs to says what is missing
        # Diffusion that meets the gate at a corner only is no side of it
        outline = db.Region(gate).edges()
        touching = [piece for piece in pieces.interacting(db.Region(gate)).each() if not (outline & db.Region(piece).edges()).is_empty()]
        sides = tuple(name(diffusion, _point_inside(piece, dbu)) for piece in touching)
        gate_net = name(wiring, _point_inside(gate, dbu))
        channel = "p" if not wells.interacting(db.Region(gate)).is_empty() else "n"
        outlines = tuple(tuple((p.x * dbu, p.y * dbu) for p in piece.each_point_hull()) for piece in touching)
        # The poly runs on past the diffusion along the gate's width
        box = gate.bbox()
        crossing = poly_shapes.interacting(db.Region(gate)).bbox()
        upright = crossing.top > box.top or crossing.bottom < box.bottom
        length, width = (box.width(), box.height()) if upright else (box.height(), box.width())
        fingers.append(Finger(channel, gate_net, sides, outlines, round(length * dbu, 3), round(width * dbu, 3)))
    return fingers


def gds_labels(path):
    """The texts of a GDS's Metal1 and Metal3 labels, which name the nets that carry them."""
    try:
        layout, top = hardening.read_layout(path)
    except hardening.CheckError as error:
        raise PairError(str(error)) from None
    found = set()
    for layer in (hardening.METAL1_TEXT, hardening.METAL3_TEXT):
        index = layout.find_layer(*layer)
        if index is not None:
            shapes = top.begin_shapes_rec(index)
            while not shapes.at_end():
                if shapes.shape().is_text():
                    found.add(shapes.shape().text.string)
                shapes.next()
    return found


def _point_inside(polygon, dbu):
    """A point in um inside a polygon: its box centre, or else the centre of one of its trapezoids."""
    import klayout.db as db

    centre = polygon.bbox().center()
    if not polygon.inside(centre):
        part = next(db.Region(polygon).decompose_trapezoids_to_region().each())
        centre = part.bbox().center()
    return db.DPoint(centre.x * dbu, centre.y * dbu)


# Matching a '*.PAIR' line to the GDS

def labels(net):
    """The labels that name a traced net; KLayout names an unlabelled net $N and joins several labels with commas."""
    return set() if net.startswith("$") else set(net.split(","))


def colours(fingers, named=labels, rounds=2):
    """{net: colour} of what each unlabelled net connects, refined over rounds: its fingers by role, channel and size,
    then also the colours of those fingers' other nets. Nets of two circuits with one colour connect alike to that depth."""
    nets = sorted({net for finger in fingers for net in (finger.gate, *finger.sides)})
    finger_colours = [hash((finger.channel, finger.length, finger.width)) for finger in fingers]
    net_colours = {}
    for _ in range(rounds):
        members = defaultdict(list)
        for colour, finger in zip(finger_colours, fingers):
            members[finger.gate].append(("gate", colour))
            for side in finger.sides:
                members[side].append(("diffusion", colour))
        # A labelled net is known by its label alone, so that a fault on a rail does not spread to every net
        net_colours = {net: hash(frozenset(named(net))) if named(net) else hash(tuple(sorted(members[net]))) for net in nets}
        finger_colours = [hash((colour, net_colours[finger.gate], tuple(sorted(net_colours[side] for side in finger.sides))))
                          for colour, finger in zip(finger_colours, fingers)]
    return net_colours


class Views:
    """A cell's GDS and CDL fingers with the colours of both circuits' nets, of one round and of two.

    A CDL net counts as labelled where the GDS holds a label of its name, on a net with fingers or not. One round compares a net's own fingers, which a fault
    elsewhere leaves alone; two rounds tell apart nets whose fingers are alike but lead on to unlike nets."""

    def __init__(self, fingers, reference, gds_labels=None):
        self.gds, self.cdl = {}, {}
        if gds_labels is None:
            gds_labels = {label for finger in fingers for net in (finger.gate, *finger.sides) for label in labels(net)}
        for rounds in (1, 2):
            self.gds[rounds] = colours(fingers, rounds=rounds)
            self.cdl[rounds] = colours(reference, named=lambda net: {net} & gds_labels, rounds=rounds)

    def stands_for(self, gds_net, name, rounds=1):
        """Whether a GDS net can be the CDL net name: by its label where it has one, else by what it connects."""
        if labels(gds_net):
            return name in labels(gds_net)
        return name in self.cdl[rounds] and self.gds[rounds].get(gds_net) == self.cdl[rounds][name]


def _describe(device):
    return f"{device.fingers} {device.channel}-channel gates of {device.length:g} x {device.width:g} um"


def match_pair(line, fingers, reference, views=None):
    """((stripes of a, stripes of b) or None, faults) of one '*.PAIR' line in the GDS fingers; reference holds the CDL's.

    Every two gate nets with each device's number of fingers of its size beside one tail are a candidate. The candidate
    whose tail, gates and drains stand for the line's nets is measured; where none does, the nearest says what differs."""
    a, b = line.a, line.b
    views = views or Views(fingers, reference)

    def own(device, tail, gate):
        return [finger for finger in fingers if finger.gate == gate and tail in finger.sides and finger.channel == device.channel
                and (finger.length, finger.width) == (device.length, device.width)]

    # Candidates by structure
    tails = sorted(side for side in {side for finger in fingers for side in finger.sides} if not labels(side) & RAILS)
    gate_nets = sorted({finger.gate for finger in fingers})
    options = []
    for tail in tails:
        gates = {device.name: [gate for gate in gate_nets if len(own(device, tail, gate)) == device.fingers] for device in (a, b)}
        options += [(tail, gate_a, gate_b) for gate_a in gates[a.name] for gate_b in gates[b.name] if gate_a != gate_b]
    if not options:
        return None, [f"'{line.text}': the GDS holds no two devices of {_describe(a)} each beside one tail, so the pair cannot be measured"]

    # Each candidate's nets against the line's, first by their own fingers and then one step further
    results = []
    for tail, gate_a, gate_b in options:
        faults, further, found = [], [], []
        nets = [(tail, a.source, "the tail in the GDS")]
        for device, gate in ((a, gate_a), (b, gate_b)):
            nets.append((gate, device.gate, f"the gate of {device.name} in the GDS"))
            mine = own(device, tail, gate)
            drains = Counter(side for finger in mine for side in finger.sides if side != tail)
            bare = sum(1 for finger in mine if len(finger.sides) < 2)
            if not drains:
                faults.append(f"'{line.text}': {device.name} has no drain stripe, so the pair cannot be measured: its {len(mine)} gates "
                              f"border the tail {device.source} and no other diffusion")
                continue
            if len(drains) > 1:
                faults.append(f"'{line.text}': the gates of {device.name} border {len(drains)} nets besides the tail {device.source}")
                continue
            drain = next(iter(drains))
            if bare:
                faults.append(f"'{line.text}': {bare} of the {len(mine)} gates of {device.name} have diffusion on one side only")
            nets.append((drain, device.drain, f"{device.name} drives {drain if labels(drain) else 'an unlabelled net'} in the GDS, which"))
            if views.stands_for(drain, device.drain):
                found.append(stripes(fingers, gate, drain, tail))
        for net, name, what in nets:
            if not views.stands_for(net, name):
                faults.append(f"'{line.text}': {what} does not connect as {name} does in the CDL")
            elif not views.stands_for(net, name, rounds=2):
                further.append(f"'{line.text}': {what} does not connect as {name} does in the CDL, one net further on")
        results.append((faults, further, found))

    whole = [found for faults, further, found in results if not faults and not further]
    if len(whole) > 1:
        return None, [f"'{line.text}': {len(whole)} pairs of the GDS match it, so it cannot be told which one to measure"]
    if whole:
        return tuple(whole[0]), []
    # The nearest candidate says what differs; one whose two devices have their drains still has stripes to measure
    faults, further, found = min(results, key=lambda result: (len(result[0]), len(result[1])))
    return (tuple(found) if len(found) == 2 else None), faults or further


# One cell

def check_cell(cell, netlist=None, limit=None, gds=None, schematic=None):
    """(largest stripe distance in um or None, faults) of one cell, from its configured views unless others are given."""
    limit = limit_um() if limit is None else limit
    gds = Path(gds) if gds is not None else library.view(cell, "layout")
    schematic = schematic if schematic is not None else library.view(cell, "schematic")
    if not gds.is_file():
        raise PairError(f"{cell}: no GDS at {gds}")
    lines, reference = pair_lines(schematic, cell)
    fingers, named = gds_fingers(gds), gds_labels(gds)
    # A cell with no pair line may stay out of the bench's netlist, and is then judged on its GDS alone
    extracted = None
    if netlist is not None and (lines or re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", _read_text(netlist, "netlist"))):
        extracted = netlist_fingers(netlist, cell)
    faults = []

    # Counts by structure
    for view, view_fingers in (("GDS", [finger for finger in fingers if len(finger.sides) == 2]), ("extracted netlist", extracted)):
        if view_fingers is None:
            continue
        try:
            found = len(find_pairs(view_fingers))
        except PairError as error:
            faults.append(f"rule 2: in the {view}, {error}")
            continue
        if found != len(lines):
            faults.append(f"rule 2: the {view} holds {found} pairs and the CDL names {len(lines)}")

    # Each line, then its distance
    widest, views = None, Views(fingers, reference, named)
    for line in lines:
        measured, line_faults = match_pair(line, fingers, reference, views)
        if extracted is not None:
            line_faults += netlist_faults(line, extracted)
        faults += [f"rule 2: {fault}" for fault in line_faults]
        if measured is None:
            continue
        distance_um = stripe_spacing(*measured)
        if distance_um > limit:
            device, partner = (line.a, line.b) if _farthest(*measured) >= _farthest(*reversed(measured)) else (line.b, line.a)
            faults.append(f"rule 2: '{line.text}': a drain stripe of {device.name} lies {distance_um:.3f} um from the nearest of "
                          f"{partner.name}, more than {limit:g} um")
        widest = distance_um if widest is None else max(widest, distance_um)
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
            print(f"PASS {cell}: " + (f"rule 2 holds, {found:.3f} um at most" if found is not None
                                      else "no *.PAIR line in the CDL and no pair in the GDS"))
        if found is not None:
            widest.append(found)
        failed += bool(faults)
    if failed or not widest:
        sys.exit(1 if failed else "no cell holds a pair, so there is no spacing to print")
    print(f"pair_spacing_um = {max(widest):.6g}")


if __name__ == "__main__":
    main()
