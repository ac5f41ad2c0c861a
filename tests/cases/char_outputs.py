"""Printed lines of char/'s ngspice runs, as the decks make them, for the parsers' tests."""

from char import decks, setup

CORNER = setup.Corner("tt", "tt", 1.2, 25.0, "typ", "typ")
ARC = {"from": "A", "to": "Y", "sense": "negative_unate"}


def arc_deck(edge=1, cml=False):
    description = {"inputs": ["A"], "outputs": {"Y": "!A"}, "arcs": [ARC], "cml_outputs": ["Y"] if cml else []}
    return decks.arc_deck("eph_inv_x1", description, ARC, edge, CORNER, "netlist.spice", ["A", "Y", "VDD", "VSS"])


def point_lines(deck, end=1.2, skip=None, replace=None, begin=0.0, late=None, standing=0.0):
    """One POINT line per grid point: a 20 ps delay and a 15 ps slew."""
    lines = []
    for i, j, _ in deck.points:
        if (i, j) == skip:
            continue
        fields = [i, j, 1.0e-10, 1.2e-10, 1.1e-10, 1.25e-10, -5e-15, 4e-15, begin, end, end if late is None else late, -standing, -standing]
        if replace and (i, j) == replace[0]:
            fields[replace[1]] = replace[2]
        lines.append("POINT " + " ".join(str(field) for field in fields))
    return "\n".join(lines) + "\n"


def leakage_deck():
    return decks.leakage_deck("eph_inv_x1", {"inputs": ["A"]}, CORNER, "netlist.spice", ["A", "Y", "VDD", "VSS"])
