"""Row cell edges: no via or metal of a cell reaches into the power grid's via band.

A power grid drops a via stack onto the rails wherever a stripe crosses them,
at any x, so each via and Metal2 to Metal5 keeps the stack's reach plus its
space rule from the top and bottom edges (the band of BAND, in nm). Metal1
may pass an edge only as a rail, a box across the whole cell centred on the
edge, and both rails must be there. TopMetal1 and up stay inside. NWell, the
tie ring's Activ and pSD and the rail contacts reach into the flipped row by
design and are not read. The edges are those of the prBoundary box, which must
agree with the LEF SIZE.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

from checks import hardening, library

BOUNDARY = (189, 4)
METAL1 = hardening.METAL1[0]
# Via1 to TopMetal2, every datatype but text
UPPER = {layer: name for (layer, _), name in zip(hardening.STACK[1:], hardening.STACK_NAMES[1:])}
# Band along each edge: the grid stack's reach past the edge plus the space rule
BAND = {"Via1": 95 + 220, "Metal2": 145 + 240, "Via2": 95 + 220, "Metal3": 100 + 240, "Via3": 95 + 220,
        "Metal4": 145 + 240, "Via4": 95 + 220, "Metal5": 310 + 240, "TopVia1": 210 + 420,
        "TopMetal1": 0, "TopVia2": 0, "TopMetal2": 0}
TEXT_DATATYPE = 25


class EdgeError(Exception):
    pass


def _read(path):
    return library.read_gds(path, EdgeError)


def _boundary(layout, top, path):
    index = layout.find_layer(*BOUNDARY)
    boxes = list(db.Region(top.begin_shapes_rec(index)).each()) if index is not None else []
    if len(boxes) != 1 or not boxes[0].is_box():
        raise EdgeError(f"{path}: {len(boxes)} prBoundary shapes (189/4), one box expected")
    return boxes[0].bbox()


def lef_size(path, cell):
    """(width, height) in um of MACRO cell in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such LEF file")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.S | re.M)
    if not macro:
        raise EdgeError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([-0-9.]+)\s+BY\s+([-0-9.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise EdgeError(f"{path}: MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def violations(gds, lef=None, cell=None):
    """Lines naming each shape past the top or bottom edge or in the band along it. With a LEF, its SIZE must match the prBoundary."""
    layout, top = _read(gds)
    dbu = layout.dbu
    edge = _boundary(layout, top, gds)
    found = []
    if lef is not None:
        width, height = lef_size(lef, cell or top.name)
        if (round(width / dbu), round(height / dbu)) != (edge.width(), edge.height()) or (edge.left, edge.bottom) != (0, 0):
            found.append(f"prBoundary {_um(edge.left, dbu)} {_um(edge.bottom, dbu)} {_um(edge.right, dbu)} {_um(edge.top, dbu)} "
                         f"differs from the LEF SIZE {width} BY {height}")

    rails = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == TEXT_DATATYPE or not (info.layer == METAL1 or info.layer in UPPER):
            continue
        name = "Metal1" if info.layer == METAL1 else UPPER[info.layer]
        band = 0 if info.layer == METAL1 else round(BAND[name] * 0.001 / dbu)
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            box = polygon.bbox()
            side = "top" if box.top > edge.top - band else "bottom" if box.bottom < edge.bottom + band else None
            if side is None:
                continue
            line = edge.top if side == "top" else edge.bottom
            past = box.top > edge.top if side == "top" else box.bottom < edge.bottom
            rail = (info.layer == METAL1 and polygon.is_box() and box.left == edge.left and box.right == edge.right
                    and box.bottom + box.top == 2 * line)
            if rail:
                rails.add(side)
                continue
            where = f"{name} ({info.layer}/{info.datatype}) at ({_um(box.left, dbu)}, {_um(box.bottom, dbu)}) to ({_um(box.right, dbu)}, {_um(box.top, dbu)}) um"
            if past:
                found.append(f"{where} reaches past the {side} edge")
            else:
                found.append(f"{where} comes within {_um(band, dbu)} um of the {side} edge, in the power grid's via band")

    # Rails. A cell without devices may hold no other metal, so without them there would be nothing to judge.
    for side in ("bottom", "top"):
        if side not in rails:
            found.append(f"no Metal1 rail across the whole cell, centred on its {side} edge")
    return found


def check_cell(cell, config=library.CONFIG):
    return violations(library.view(cell, "layout", config), library.view(cell, "lef", config, index=0), cell)


def main():
    failed = False
    for cell in library.cells():
        try:
            lines = check_cell(cell)
        except EdgeError as error:
            lines = [str(error)]
        for line in lines:
            print(f"{cell}: {line}")
        failed = failed or bool(lines)
        if not lines:
            print(f"{cell}: both rails in place, and every other via and metal clear of the grid's via band along the top and bottom edges")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
