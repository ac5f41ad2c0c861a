"""Hardening rules 1 and 3, read back from each cell's GDS.

Rule 1 asks that every NMOS group lie in a hole of a closed ptap1 ring and every
PMOS group in a hole of a closed ntap1 ring. Rule 3 asks that every gate be a
straight GatPoly rectangle over Activ. The gates found are also counted against
the fingers that the cell's CDL names, so a layout whose devices are not
recognised fails instead of passing with nothing to judge.
"""

import sys

import klayout.db as db

from checks import cdl, library

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)


class CheckError(Exception):
    pass


def _regions(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"{path}: KLayout cannot read it: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise CheckError(f"{path}: no single top cell")
    found = {}
    for layer in (ACTIV, GATPOLY, PSD, NWELL):
        index = layout.find_layer(*layer)
        found[layer] = (db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()).merged()
    return found, layout.dbu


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


def check_cell(cell):
    gds, schematic = library.view(cell, "layout"), library.view(cell, "schematic")
    if not gds.is_file():
        raise CheckError(f"{cell}: no GDS at {gds}")
    try:
        nmos = cdl.fingers(schematic, cell, "sg13_lv_nmos")
        pmos = cdl.fingers(schematic, cell, "sg13_lv_pmos")
    except cdl.CdlError as error:
        raise CheckError(f"{cell}: {error}") from None
    return check(gds, nmos, pmos)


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
            print(f"PASS {cell}: rules 1 and 3 hold")
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
